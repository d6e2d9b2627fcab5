# Nonlinearity, attempt 2: a faster sw sense

## Miss

As in attempt 1, the 20% point lay 2.23% of vin below the endpoint line at slow_hot, because the discharge at 10% started late after sw rose.

## Change

The sw sense divider was raised to about 0.7 and its inverter weakened, so that it trips near 0.65 vin and answers within about 0.1 ns.
The discharge was started from the sense inverter directly, or from the done latch once sw had fallen again, instead of through the latch alone.
At 90% C_T then stayed below its trip from cycle to cycle, because the low side's request alone was too short to restore it, and the 90% point lost its stretch. The restore of C_T was therefore started at the release.

## Result

At slow_hot the 20% point lay 1.29% of vin below the line, and 30%, 50% and 70% lay 1.12%, 0.85% and 0.45% below. The 10% end was still too high by about 0.3 ns of pulse width.

## Runs

Duty deck run to 40 clocks, average of sw over the last five periods, schematic, slow_hot at 10%, 20%, 30%, 50%, 70% and 90% duty.
