# Duty bench stalled with sw above vin

The first duty run at typical and 50% had not finished after 6 minutes. Runs cut short at growing end times showed the cause. About 1.4 ns after pwm rose, the coil current of -0.45 A lifted sw to 4.6 V through the body diode of switch_hs while gl was still near 1.3 V. From there the transient advanced by no more than a few femtoseconds a step. With the kit's default abstol of 1 pA, the Newton loop could not converge the large impact-ionisation and body-diode currents of the two arrays, which are nine orders above that tolerance.

Every macro bench now sets `.option abstol=1e-10`, which is still far below any current that a figure reads, and the duty bench steps at 20 ps at most. One duty run now takes about 20 s at typical on one thread. The same runs showed that the 5 ps maximum step had been costing a factor of three in run time without moving any figure.
