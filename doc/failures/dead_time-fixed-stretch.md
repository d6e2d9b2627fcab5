# dead_time: a fixed stretch of almost a nanosecond

With the hold working, the duty bench (schematic) printed duty errors of 3.5% at typical and 50%, and 4.4% at slow_hot and 50%, against the specification's 3%. The stretch at 50%, where sw swings at once and the charge is nearly empty, was still 0.8 to 0.9 ns. It was made of the done latch's delay, which charged C_T for 0.5 to 0.8 ns after sw had risen, the comparator's delay on a slow ramp out of a deep low, and four gates from the comparator to hs_on.

The charge was made to end on the sw sense directly (t_swb is an input of the charge gate), and the release to pass two gates after the comparator. Because the charge can now be empty, the clear switch is a PMOS alone, whose turn-off lifts C_T by about 80 mV, so the comparator still starts each discharge from the same side of its trip. The remaining fixed part is offset by two lag inverters in the low side's turn-off path. After these changes the duty error at typical was 1.0%, 1.5% and 1.7% at 10%, 50% and 90% duty. The discharge's start was changed again for the nonlinearity (see its attempts).
