# Nonlinearity, attempt 1: share of the charge

## Miss

The first working correction held the high side's turn-off until the discharge, started by the done latch once sw was high and the request was off, had taken C_T back to the comparator's trip, with k = 3/5.
At slow_hot the steady averages of sw bent the other way from the first circuit: the 20% point lay 2.11% of vin below the line through 10% and 90%, against the 1% limit, and the 30% point 1.5% below.
The 10% end was too high.

## Change

k was lowered to 2/7 (two charge units against seven discharge units).

## Result

The 20% point moved only to 2.23% below the line.
At slow_hot and 10% the request goes off before sw is high, so the discharge waited for the done latch, about 0.6 ns after sw passed 0.75 vin, and that wait, not k, set most of the extra stretch at 10%.

## Runs

Duty deck run to 40 clocks, average of sw over the last five periods, schematic, slow_hot at 10%, 20%, 30%, 50% and 90% duty.
