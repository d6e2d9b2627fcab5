# Nonlinearity, attempt 5: a shorter lag, or a larger share

## Miss

After attempt 4 the averaged sw at slow_hot was flat from 10% to 12% duty, and 13% lay 2.35% of vin below the endpoint line.

## Change

Three changes were each tried alone on a copy of the netlist, and none was kept:
- the low side's lag inverters removed,
- the lag's weak NMOS (MNlx1) widened from 0.7 to 2 um,
- k raised to 4/7 (four charge units).

## Result

| Change | slow_hot, 10% | slow_hot, 12% | Duty error |
|---|---|---|---|
| none (attempt 4, before MO9h) | 7.594% | 7.623% | +2.08% at slow_hot, 10% |
| lag removed | 7.779% | 9.366% | +2.38% at typical, 50%, +2.93% at slow_cold, 50% |
| MNlx1 at 2 um | 7.526% | 8.329% | +2.11% at slow_hot, 10%, +1.68% at slow_hot, 50% |
| k = 4/7 | 7.564% | 7.749% | not run |

The averaged sw is in % of vin.
Only the removal of the lag lets the 10% to 13% points follow pwm (8.457% at 11%, 10.611% at 13%), but the slow_hot points from 15% to 50% then lie up to 1.27% of vin above the line through 10% and 90% (at 50%), and the duty error at slow_cold and 50% comes within 0.07% of the 3% limit.
The lag offsets the correction's fixed part, 0.75 ns at typical and 50% from the request going off (h_reqb) to hs_on falling, against 0.19 ns from the lag's output to ls_on falling on the low side, and that fixed part is what must shrink before the lag can go.

## Runs

Schematic, copies of the sign-off decks with the changed dead_time netlist. Forty-clock `make linearity` decks at slow_hot at the duties named above, duty bench at slow_hot 10% and 50%, typical 50% and slow_cold 50%. The 70% and 80% points and the other corners were not run for these changes.
