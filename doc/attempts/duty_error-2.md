# Duty error on the extracted core, attempt 2: side latch race and release latch reset

## Miss

After attempt 1 the side latch of the high side lost its race at slow_hot and 90%, and slow_cold at 90% still missed by -3.18%.
The probe at slow_cold showed that t_relb rose 0.57 ns after the clear began (4 um pull-up on about 110 fF), so the release latch was not reset within the 0.54 ns clear of the held period.
At slow_hot and 10% sw rose through vin/2 0.33 ns after gl fell, fell back 0.53 ns later, and gh passed mid-rail 0.09 ns after that (4 crossings).
The high side's turn-on path took 0.92 ns from ls_on to hs_on (0.21 ns to h_en, 0.29 ns through R C to h_rc, 0.05 ns to h_donb and 0.35 ns through the output stack onto about 430 fF of hs_on).

## Change

MNnb 16 um (trip near 1.1 V), the side latch's reset NAND (X_lr) 16 um P and its set NAND (X_ls) 12 um N, the release latch's reset NAND (rlr) 12 um P, and MNdn 28 um for a lower trip of the delay's inverter.

## Result

| Corner | Duty | duty_error (%) | Crossings | dead_time_rise (ns) | Run |
|---|---|---|---|---|---|
| slow_hot | 90% | +0.72 | 2 | 0.36 | r2_slow_hot_9 |
| slow_cold | 90% | -3.10 | 2 | 0.34 | r2_slow_cold_9 |
| slow_hot | 10% | +3.75 | 4 | 0.80 | r2_slow_hot_1 |

The side latch now flips at slow_hot and 90%.
At slow_cold t_relb was reset, but t_rel (4 um stacked pull-down) did not fall before the clear ended, so the hold still closed only in every other period.
The larger MNdn added its gate to h_rc, and the lower trip bought nothing at slow_hot and 10%.

## Runs

`signoff sim signoff/samdriv.toml duty --corner C --samples 0 --at duty=D`, extracted dead_time and level_shifter, no mismatch.
