# dead_time: slow on the extracted core

With the drawn dead_time simulated from its extraction, the duty bench at typical and 50% duty gave a duty error of +4.56%, against 0.69% on the schematic, and slow_hot at 10% gave +12.9%.
The cause is the wiring of the drawn core, about 2.4 pF in dead_time, with 30 to 140 fF on many timer and output nets (ls_on, hs_on, h_reqb, t_holdb, t_relset, t_swb, t_clearb, t_cmp, t_idle, the side latches).
The gates had been sized for the schematic's loads alone, so most edges of the hold and of the side latches were two to three times slower.

Four effects added up.

- The sw sense divider node (t_swx) carries about 30 fF of wiring to ground, which lowered its ratio from about 0.7 to 0.55 and raised the sw trip. With the 2 um sense inverter driving 60 fF, t_swb fell 0.39 ns after sw, and the charge window at 50% duty was 0.43 ns instead of 0.03 ns.
- C_T carries about 40 fF of wiring, including about 7 fF to sw and t_swx, so the sw edge lifts it by about 0.2 V. At the old discharge current the fixed part of the hold grew from 0.4 ns to about 1.4 ns.
- The side latches (2 um gates on 40 to 50 fF) did not flip on the short rail pulses at 10% and 90% duty, so the request waited for the complement rail.
- The release latch (minimum gates on about 50 fF each) missed its reset within the short clear at 90%, so the hold never acted there.

The fix is a resizing of dead_time, with no change of its circuit. Each timer current is now twice the bias's unit (MBN is W4 L2), so the ramps keep their schematic slopes on the larger C_T, and k stays 3/7 because both mirror chains scale together. The divider is CSW 8.3 x 8.3 um over CSG 2 x 2 um, which gives about 0.7 with the wiring counted, and the sense inverter is 8/8 um. The side latches, the release latch, the clear, the hold and the output stacks have stronger devices, and LAG_N is 1.0 um to re-centre the low side's lag against the extracted delays.

## Result

Extracted core, `signoff sim signoff/samdriv.toml duty --corner C --samples 0 --at duty=D`, no mismatch. Delays and dead times are in ns and the coil peak in A.

| Corner | Duty | duty_error (%) | delay_rise | delay_fall | dead_time_rise | dead_time_fall | peak | crossings |
|---|---|---|---|---|---|---|---|---|
| typical | 10% | +0.69 | 2.57 | 2.71 | 0.60 | 0.52 | 0.34 | 2 |
| typical | 50% | +1.46 | 2.28 | 2.57 | 0.56 | 0.74 | 0.65 | 2 |
| typical | 90% | -3.03 | 2.38 | 2.58 | 0.47 | 0.77 | 0.30 | 2 |
| slow_cold | 10% | +2.03 | 2.79 | 3.19 | 0.70 | 0.51 | 0.34 | 2 |
| slow_cold | 50% | +2.46 | 2.53 | 3.02 | 0.69 | 0.89 | 0.61 | 2 |
| slow_cold | 90% | no value | | | | | | |
| slow_hot | 10% | +3.53 | 4.04 | 4.23 | 0.79 | 0.48 | 0.38 | 4 |
| slow_hot | 50% | +1.37 | 3.11 | 3.38 | 0.75 | 1.01 | 0.58 | 2 |
| slow_hot | 90% | -5.11 | 3.36 | 2.34 | 1.61 | 1.05 | 0.29 | 2 |
| fast_cold | 10% | +1.96 | 1.88 | 2.27 | 0.46 | 0.53 | 0.40 | 2 |
| fast_cold | 50% | +1.62 | 1.73 | 2.06 | 0.43 | 0.56 | 0.71 | 2 |
| fast_cold | 90% | -2.36 | 1.85 | 2.14 | 0.46 | 0.60 | 0.30 | 2 |
| fast_hot | 10% | +0.01 | 2.55 | 2.55 | 0.54 | 0.70 | 0.35 | 2 |
| fast_hot | 50% | +0.64 | 2.21 | 2.34 | 0.48 | 0.66 | 0.69 | 2 |
| fast_hot | 90% | -2.96 | 2.32 | 2.44 | 0.40 | 0.69 | 0.31 | 2 |

Four points still miss their rows. At slow_cold and 90% the bench finds no gl edge in its second period, so the low side's 2 ns pulse is lost. At slow_hot and 90% the duty error is -5.11% and the rising dead time 1.61 ns, because the high side's side latch does not flip back within the short low pulse, so the high side's request stays off for a period. At slow_hot and 10% sw rises on its own in the dead time and falls back before gh turns on (4 crossings), because the rising dead time is 0.79 ns against 0.55 ns on the schematic. At typical and 90% the error is -3.03%, just outside its limit.

The rail inverter ahead of the side latch has a low trip (MNpb 4 um) for the short X_p pulse at 10%. With MNpb at 2 um, slow_hot at 90% gave -11.6% and slow_cold at 90% still had no gl edge, so the lost pulse at 90% is not set by that inverter alone.

The other benches were run on the same extracted core, without mismatch.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| disable | typical | off_ns 2.26 ns | at most 5 ns |
| disable | slow_hot | off_ns 3.62 ns | at most 5 ns |
| pulse | typical | width_ns 2.08 ns | at least 0.5 ns |
| wake | typical | wake_ns 152 ns, peak 0.40 A | at most 200 ns |
| wake | typical | bias_settle_ns 296 ns | at most 120 ns, missed |

The bias start-up miss is not caused by the resizing. The wake bench on the extracted core before it gave 298 ns (typical, bias_settle_ns), with the same wake time of 152 ns.
