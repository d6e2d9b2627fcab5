# dead_time: the output filter rings at low duty on the extracted core

At slow_hot and 10% duty, with both cells extracted, the steady rows missed (valley change 8.45 mA against 5 mA, duty change 0.675% against 0.2%; `signoff run signoff/samdriv.toml`), and `make linearity` refused the 10% run as not steady.

## What was seen

A copy of the linearity run at slow_hot and 10% (build/linearity/slow_hot/spec/linearity/slow_hot_duty_0.1/run.sp) was run on to 80 clocks with the average of sw printed for every clock from the ninth on, with ngspice alone. The clock averages swing between 0.2356 and 0.2537 V (0.60% of vin from peak to peak), with peaks at clocks 19, 32, 45, 57 and 70, a period of about 12.7 clocks (254 ns, 3.9 MHz), and the swing does not shrink over six of its periods. That is the resonance of the coil and the 100 nF output (14.8 nH and 100 nF give 4.1 MHz). With the coil's 0.29 ohm and the switches' on-resistance, that filter alone is well damped (Q about 0.3), so the power stage itself must feed it.

## Cause, from analysis

At low duty the high side's request goes off before sw rises, so the correction's hold is released by sw passing its trip and not by pwm: the sw pulse then ends a fixed chain delay after sw rises, whatever the pwm width. A weaker coil valley (a higher coil current) makes sw rise later, and the pulse ends later by at least as much, so the averaged sw rises with the coil current. The correction then acts with a share of one or more of the rising lateness instead of k = 3/7, and a rising average with rising current is a negative resistance in series with the coil, which cancels the filter's damping. The wiring of the drawn core lengthens the chain from sw's rise to the high side's turn-off, which is why the schematic, with the same sizes, settles there and the extracted core does not. This has not been confirmed by a changed design.

## Fix

Not made yet. The release with the request already gone must keep the share below one, for example by ending the hold a share of the charge time after sw's trip rather than after the whole release chain, or by a faster release path from t_swb to hs_on. The steady rows, the duty error and the crossings at slow_hot and 10% are in signoff/pending, and the same mechanism flattens the averaged output at the lowest duties at every corner but fast_cold ("Averaged output against duty", section "Results on the extracted core").
