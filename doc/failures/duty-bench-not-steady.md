# Duty bench not in steady state at clocks 11 and 12

## First finding, 10% duty

Running the duty bench on to thirty clocks at 10% duty showed that the coil valley at clocks 11 and 12 was still 9 mA (typical) and 13 mA (slow_hot) away from its value at clocks 28 and 29, and at slow_hot the crossing count changed from 4 to 2.
The output settles with a time constant of about 100 ns, longer where the duty depends on the valley current, and the precharge from D vin and the corner's R_on missed the real average of sw by a few tens of millivolts.
The bench then held out, after the operating point, at the average of sw over the last period less the coil's drop, and released it after 9.5 clocks.
A first version of that average used a delay line, and the transient failed at the sw edges.
A second version started the integrator at its operating point through a 1 Gohm resistor, which charged it to 14 kV, and the hold drove out to 280 V.

## Second finding, 20% to 90% duty

The steady rows ran at 10% alone, where the start happened to be good.
At 20% and 50% the valley at clocks 11 and 12 was 94 mA and 58 mA away from a forty-clock run at typical.
Per-clock averages of sw, out and the coil current over forty clocks showed four causes.

- The integrator that gave the average of sw was read and reset in the last 250 ps of each period, and that time was lost. At 20% to 50% duty the rising edge of sw and its overshoot above vin fall there, so the average read 31 mV low at typical and 20%. The hold then set out 31 mV too low, and the coil carried 204 mA instead of 100 mA through the hold. After the release this current charged the output for thirty clocks.
- The hold followed the average of sw, and that average falls as the coil current rises (by the switch resistance, and at 10% duty by about 3 ohm where the weak reversal sets the rising edge). With an exact average, a coil current error still settled with about 120 ns, so the hold did not remove the error of the start.
- The coil started at the load current in the middle of a pwm on-time. sw follows pwm 1.3 to 2.6 ns later, so the steady coil current at that point lies below the average by the coil's slope times that lag, which is 190 to 370 mA at 20% to 50% duty. At 10% sw is not even on there.
- The hold kept out flat, while in steady state out ripples by 9 to 28 mV peak to peak (typical, 10% to 90%). Released in mid-period, out was off its steady path, and the valley at clocks 11 and 12 was 5 mA off at typical and 20%.

## Fix

benches/duty.inc now starts and holds the output as follows.

- pwm starts in the middle of its longer half (the off-time below 50% duty, the on-time from 50%), where the coil current changes slowest. The coil starts at the load current less the expected lag times the coil's slope in that half, with the lag set per process family (1.5, 1.7 and 2.2 ns).
- sw and the coil current are averaged over each period by two integrators that take alternate periods, so that no part of a period is lost.
- out is held at the average of sw less the coil's drop at the load current, moved by the switch resistance times the coil current's error over the last period. The error then settles within a few clocks at 20% to 90% duty.
- After the operating point the hold is soft (3 S against the 100 nF, 33 ns), so that out carries its own ripple when it is released at 9.5 clocks.

The duty bench still runs thirteen clocks and measures clocks 11 and 12. The steady bench (benches/steady.sp) runs the same start on to forty clocks and compares clocks 11 and 12 with clocks 38 and 39.
The rows steady_valley (5 mA) and steady_duty (0.2%) hold that comparison at 10%, 20%, 50% and 90% duty at typical and slow_hot, and `make steady` runs them.

## Results

Both columns come from `signoff sim signoff/samdriv.toml steady` (forty clocks) on the schematic of the first circuit, before the pulse-width correction. The earlier start was run with the same steady deck.

| Corner | Duty | Valley change, earlier start | Duty change, earlier start | Valley change | Duty change |
|---|---|---|---|---|---|
| typical | 10% | 5.24 mA | 0.192% | 0.06 mA | 0.000% |
| typical | 20% | 93.7 mA | 0.441% | 0.24 mA | 0.000% |
| typical | 50% | 57.8 mA | 0.213% | 0.09 mA | 0.000% |
| typical | 90% | 8.60 mA | 0.252% | 0.21 mA | 0.000% |
| slow_hot | 10% | 3.98 mA | 0.000% | 1.79 mA | 0.000% |
| slow_hot | 20% | 17.8 mA | 0.075% | 0.37 mA | 0.000% |
| slow_hot | 50% | 53.7 mA | 0.188% | 0.13 mA | 0.000% |
| slow_hot | 90% | 6.56 mA | 0.224% | 0.85 mA | 0.002% |

slow_hot at 10% settles slowest, because the hold assumes the switch resistance (about 1.0 ohm there) while sw's average falls by about 3 ohm per ampere of coil current.

The duty bench's figures moved with the start. At thirteen clocks the duty error is now 1.58% at typical and 50% (1.46% before) and 2.60% at slow_hot and 90% (2.37% before), still within the 3% limit.
