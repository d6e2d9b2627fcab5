# Duty error on the extracted core, attempt 4: timer capacitor shield and lag

## Miss

After attempt 3 the extracted core gave +3.06% at slow_cold and 90% and +3.81% at slow_hot and 10%, and moving MO9h beside the high side's keeper with MPlx2 at 18 um (for the turn-off path of the core's rows) shifted every point by about +1%, so that slow_cold at 90% lost its gl pulse in every other period.

A duty run at slow_cold and 90% with the timer's nodes saved showed the hold's fixed part, 1.6 ns from h_reqb rising to hs_on falling.
C_T sat 0.23 V above the comparator's trip when the discharge began, and took 0.65 ns to return.
The extraction gave C_T 3.6 fF to sw and 3.5 fF to t_swx, so each rise of sw lifted C_T by about 0.2 V.

## Change

- In the layout script, t_ct takes vbp's spine slot below the side rows, between the vdrv and vss spines. Its coupling to sw and t_swx fell under 0.6 fF.
- LAG_N 0.8 um, for a longer lag of the low side's turn-off.
- MO3 48 um and MO7 56 um on both sides, for the turn-off path.

## Result

Extracted core, one duty run per point, `--samples 0`.

| Corner | Duty | Shield alone (%) | Shield and LAG_N 0.8 (%) | All three (%) |
|---|---|---|---|---|
| typical | 50% | +1.13 | +0.71 | +0.66 |
| slow_cold | 50% | +2.01 | +1.29 | +1.31 |
| slow_cold | 90% | +2.87 | +1.84 | +1.93 |
| slow_hot | 10% | +3.77 | +3.77 | +3.57 |
| slow_hot | 90% | +1.12 | -0.34 | -0.38 |
| fast_cold | 50% | +1.45 | +1.06 | +1.03 |
| fast_hot | 10% | +0.10 | +0.10 | -0.08 |

All three changes are in the design. Only slow_hot at 10% still misses, with sw crossing vin/2 four times in each period.
There the high side's request ends before sw rises, so the hold waits for sw alone, and the pulse is set by the release chain and buffer_hs's turn-off at slow_hot, about 2.7 ns against the 2 ns pwm pulse.
A shorter pulse needs a release that does not wait for sw, which the correction needs to avoid a runt, or a faster turn-off of buffer_hs, and neither was tried.
