# Duty error on the extracted core, attempt 3: release latch, turn-on path and vbp

## Miss

After attempt 2, slow_cold at 90% missed by -3.10% (the release latch not reset in every other period), slow_hot at 10% gave 4 crossings with a rising dead time of 0.80 ns, and the wake bench gave bias_settle_ns 296 ns at typical against 120 ns.

A wake run with vbp saved showed that vbp falls by about 0.28 V each time t_holdb and ls_on fall, and rises again as they rise, and that vbn follows by up to 11% of its value.
So vbn is never within 2% for good, and bias_settle_ns reads the last period of the run.
vbp carried 152 fF of wiring, with 21 fF to t_holdb and 11 fF to ls_on, because CBP was placed in the timer's MIM row and vbp's spine ran down beside those nets.

## Change

- The release latch's set NAND (rlq) 12 um N, and MNclra 12 um, so that t_rel falls and t_relb rises within a 0.5 ns clear.
- MNdn back to 20 um, MPen and MPoe 64 um, and the delay MIM 2.4 x 2.4 um, to shorten the turn-on path.
- In the layout script, CBP moved from the timer's MIM row to the side MIM row beside Ch.

## Result

Duty bench on the extracted core, this design, no mismatch (run r3_matrix, `--corner typical,slow_cold,slow_hot,fast_cold,fast_hot --at duty=0.1,0.5,0.9`).

| Corner | Duty | duty_error (%) | delay_rise (ns) | delay_fall (ns) | dead_time_rise (ns) | dead_time_fall (ns) | Crossings |
|---|---|---|---|---|---|---|---|
| typical | 10% | +0.38 | 2.60 | 2.68 | 0.61 | 0.40 | 2 |
| typical | 50% | +1.05 | 2.29 | 2.50 | 0.55 | 0.73 | 2 |
| typical | 90% | +1.26 | 2.37 | 2.62 | 0.36 | 0.76 | 2 |
| slow_cold | 10% | +1.14 | 3.31 | 3.10 | 0.70 | 0.42 | 4 |
| slow_cold | 50% | +1.70 | 2.54 | 2.88 | 0.67 | 0.84 | 2 |
| slow_cold | 90% | +3.06 | 2.46 | 3.07 | 0.58 | 0.85 | 2 |
| slow_hot | 10% | +3.81 | 4.06 | 4.28 | 0.79 | 0.53 | 4 |
| slow_hot | 50% | +0.97 | 3.13 | 3.32 | 0.76 | 1.01 | 2 |
| slow_hot | 90% | +0.84 | 3.30 | 3.47 | 0.31 | 1.00 | 2 |
| fast_cold | 10% | +0.77 | 1.93 | 2.08 | 0.45 | 0.51 | 2 |
| fast_cold | 50% | +1.24 | 1.75 | 1.99 | 0.41 | 0.54 | 2 |
| fast_cold | 90% | +1.33 | 1.85 | 2.12 | 0.43 | 0.57 | 2 |
| fast_hot | 10% | +0.13 | 2.51 | 2.54 | 0.54 | 0.39 | 2 |
| fast_hot | 50% | +0.36 | 2.22 | 2.30 | 0.47 | 0.66 | 2 |
| fast_hot | 90% | +0.21 | 2.31 | 2.35 | 0.31 | 0.69 | 2 |

Twelve of fifteen points meet every duty row.
slow_cold at 90% now holds in every period, and its error is +3.06%, because the hold's fixed part (1.0 ns from the request going off to hs_on falling, against 0.26 ns without the hold) exceeds the low side's lag there.
slow_hot at 10% is unchanged, and slow_cold at 10% now crosses vin/2 four times as well.

The move of CBP cut vbp's wiring to 73 fF, with 8.7 fF to t_holdb and 8.6 fF to ls_on, and bias_settle_ns stayed at 296 ns (run r3_wake_typical).
A trial that gave the MST gates a local diode of their own (t_sp, fed by one vbn unit) left only CBP on vbp and also gave 296 ns (run r4_wake_typical), so the remaining wiring coupling, not the MST gates, moves vbp.
That trial is not in the design.

## Runs

`signoff sim signoff/samdriv.toml duty` and `wake`, `--samples 0`, extracted dead_time and level_shifter, run folders under build/runs.
