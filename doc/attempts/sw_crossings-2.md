# sw_crossings, attempt 2: faster output gate in dead_time

## Change

The three series pull-ups of the dead_time output gate were widened from 24 to 36 um and the delay's inverter pull-down from 4 to 8 um, to cut the gate share of the rising dead time, which spreads more over corners than the R C share.
A second run lengthened the high side's resistor from 5.2 to 6.5 um to win back the fast corners.

## Result

slow_hot and slow_cold at 10% then gave 2 crossings (rising dead time 0.34 and 0.46 ns).
The rising dead time at fast_hot and 50% fell to 0.14 ns, under the 0.2 ns minimum of dead_time_rise, and the longer resistor moved it only to 0.15 ns.
At the fast corners the high side's turn-on then waited on the interlock, not on the R C, so the resistor could not set it.
The change was taken back, because dead_time_rise is a locked row.
Runs of the duty bench, schematic, signoff sim.
