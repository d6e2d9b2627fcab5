# dead_time: the output filter rings at low duty on the extracted core

At slow_hot and 10% duty, with both cells extracted, the steady rows missed (valley change 8.45 mA against 5 mA, duty change 0.675% against 0.2%; `signoff run signoff/samdriv.toml`), and `make linearity` refused the 10% run as not steady.

## What was seen

A copy of the linearity run at slow_hot and 10% (build/linearity/slow_hot/spec/linearity/slow_hot_duty_0.1/run.sp) was run on to 80 clocks with the average of sw printed for every clock from the ninth on, with ngspice alone. The clock averages swing between 0.2356 and 0.2537 V (0.60% of vin from peak to peak), with peaks at clocks 19, 32, 45, 57 and 70, a period of about 12.7 clocks (254 ns, 3.9 MHz), and the swing does not shrink over six of its periods. That is the resonance of the coil and the 100 nF output (14.8 nH and 100 nF give 4.1 MHz). With the coil's 0.29 ohm and the switches' on-resistance, that filter alone is well damped (Q about 0.3), so the power stage itself must feed it.

## Cause

At low duty the high side's request goes off before sw rises, so the correction's hold is released by the sw sense and not by pwm, and the sw pulse ends a fixed chain delay after the sense trips.

A copy of the signoff run's duty deck at slow_hot and 10% (build/sd_full/spec/duty/slow_hot_duty_0.1/run.sp, extracted core) was run with the timer's nets saved, and its last three periods were read (times from pwm rising):

| Clock | Valley (mA) | sw peak before gh turns on | t_swb falls | hs_on falls | gh rises (high side off) |
|---|---|---|---|---|---|
| 10 | -47.3 | 2.32 V at 3.77 ns | 3.87 ns | 5.38 ns | 6.24 ns |
| 11 | -51.9 | 2.50 V at 3.77 ns | 3.78 ns | 5.25 ns | 6.11 ns |
| 12 | -57.5 | 2.72 V at 3.75 ns | 3.72 ns | 5.08 ns | 5.94 ns |

In every period gl falls at 3.14 ns, the request goes off at 3.34 ns and gh starts to turn on at 4.07 ns. Before that, the reversal of the coil current swings sw up to 0.77 to 0.91 vin and back through vin/2 (the four crossings), and the sense divider follows it close to its inverter's trip. So the sense trips on the swing, not on the high side's turn-on, and when it trips depends steeply on the valley: 10 mA less valley trips it about 0.15 ns later, and the high side turns off about 0.3 ns later. A higher coil current (a weaker valley) therefore gives a longer sw pulse and a higher averaged sw, which acts as a negative resistance of several ohms in series with the coil and cancels the filter's damping. The chain from t_swb falling to hs_on falling takes 1.36 to 1.51 ns on the extracted core, 0.61 to 0.75 ns of it from t_swb to t_swdone, and sw stays above vin/2 for 2.5 to 2.8 ns against the 2 ns pwm pulse. On the schematic with the same sizes the duty bench gives two crossings and -1.04% at this point; its steady rows were not run there.

## Fix

The sense must not count a swing of sw that comes before the high side conducts. A higher trip does not suffice, because the swing reaches 0.91 vin. dead_time now senses gh as well (inverter ghs, 6 um P against 2 um N, output t_ghon), and the release gate t_relset has a fourth series device, MNrlsd, on t_ghon, so the hold is released only once gh has fallen through about vdrv/2. The pulse at low duty then ends a fixed chain delay after the high side's turn-on, which does not depend on the coil valley, instead of after the sense trip, which does. gh reaches dead_time on a sense line beside those of sw and gl, and the layout script labels the new port.

## Result

`signoff run signoff/samdriv.toml` on the design with the gh sense, extracted core: the steady rows are met at every corner and duty they run at (valley change at most 1.27 mA, duty change at most 0.031%, both at slow_hot and 90%; 0.37 mA and 0% at slow_hot and 10%), and sw crosses vin/2 twice at slow_hot and 10%. The linearity runs at slow_hot are steady at every duty, within 0.013% of vin over their last four clocks. The duty error at slow_hot and 10% moved from +3.57% to +3.71% and still misses (signoff/pending); every other duty point stays within -0.94% to +1.56%. `signoff run signoff/core.toml` passes on the redrawn layout, whose new port and spine grew dead_time from 64,090 to 68,275 um2.
