# Duty error on the extracted core, attempt 1: side latch and clear

## Miss

With the resizing for the wiring of the drawn core, the duty bench on the extracted dead_time gave -3.03% at typical and 90% duty, -5.11% at slow_hot and 90%, and no gl edge at slow_cold and 90%.

Probed runs (internal nets of dead_time saved) showed two causes.
At 90% the pwm low pulse is 2 ns, and the level shifter's slow pull-up edge lifts hs_n only to about 2.1 V at slow_hot before the next request pulls it down again.
The rail inverter h_nb (8 um P against 2 um N) never fell, so the side latch was not set, and the high side's request came back on only through MAh (1.5 um) once hs_p had risen, about 3 ns late.
At slow_cold the clear missed a 0.5 ns ls_on pulse in every other period (MNclra 2 um on 75 fF of wiring), the release latch then stayed set, and the next period had no hold, so the duty error alternated between +2.3% and -3.1%.

## Change

MNnb 8 um with MPnb 12 um, the side latch NANDs 8 um P, MNclra 6 um, and the comparator 48/24/12 um (MPcmh, MPcmp, MNcmp).

## Result

| Corner | Duty | duty_error (%) | Run |
|---|---|---|---|
| typical | 90% | +1.20 | r1_typical_90 |
| slow_hot | 90% | -4.64 | r1_slow_hot_90 |
| slow_cold | 90% | -3.18 | r1_slow_cold_90 |

At slow_hot h_nb now fell, but X_sb reached only 1.7 V before h_nb rose again, so the side latch still lost its race within the pulse.

## Runs

`signoff sim signoff/samdriv.toml duty --corner C --samples 0 --at duty=0.9`, extracted dead_time and level_shifter, no mismatch, each run folder under build/runs.
