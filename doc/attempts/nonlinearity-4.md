# Nonlinearity, attempt 4: the correction with the matched shifter edges

## Miss

Attempt 3 met the limit at 20%, 30%, 50% and 70% from forty-clock runs, against the level shifter whose falling request lengthened every sw pulse by 0.1 to 0.2 ns.
With the matched request edges the hold lost its race against the request at slow_hot and 10% (duty error 4.70%, valley +40 mA), and `make linearity` had never run on the corrected design.

## Change

The hold now closes at the end of the clear instead of on gl sensed low, MO8h turns hs_on on while held, MO9h pulls hs_on low with both channels off, and t_relset is pulled up faster (see "Pulse-width correction in dead_time").
k stays at 3/7 and the low side's lag inverters keep their sizes, because the duty error at 50% and 90% is then +0.08 to +1.29% at the five corners.

## Result

The endpoint figure is 0.33 to 0.51% at typical, slow_cold, fast_cold and fast_hot, and 2.35% at slow_hot, at 13% duty.
At slow_hot the averaged sw is 7.60, 7.53 and 7.63% of vin at 10, 11 and 12% duty.
The turn-on path there takes about 3.1 ns from pwm to sw, 0.7 ns of it in the lag, while the request goes off 0.67 ns after pwm falls.
Up to about 12% duty the request therefore goes off before gl is sensed low, the discharge runs from the start of the charge, and the release waits for sw alone.
Each sw pulse then ends a fixed time after sw rises, whatever the pwm width.

## Runs

`make linearity` on the schematic, all eleven duties at the five corners, recorded in "Averaged output against duty", section "Results with the pulse-width correction".
