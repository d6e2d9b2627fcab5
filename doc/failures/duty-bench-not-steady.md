# Duty bench not in steady state at clocks 11 and 12

Running the duty bench on to thirty clocks at 10% duty showed that the coil valley at clocks 11 and 12 was still 9 mA (typical) and 13 mA (slow_hot) away from its value at clocks 28 and 29, and at slow_hot the crossing count changed from 4 to 2.
The output settles with a time constant of about 100 ns, longer where the duty depends on the valley current, and the precharge from D vin and the corner's R_on missed the real average of sw by a few tens of millivolts.

The bench now holds out, after the operating point, at the average of sw over the last period less the coil's drop, and releases it after 9.5 clocks.
The average is an integrator read just before the end of each period and then reset.
A first version used a delay line for a running average, and the transient then failed at the sw edges.
A second version started the integrator at its operating point through a 1 Gohm resistor, which charged it to 14 kV, and the hold drove out to 280 V.
The integrator is now held at zero until the transient starts.
The steady bench (benches/steady.sp) compares the two windows, and the rows steady_valley and steady_duty hold them within 5 mA and 0.2% at typical and slow_hot.
