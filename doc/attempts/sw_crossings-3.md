# sw_crossings, attempt 3: delay started at the other side's turn-off

## Change

The duty bench first gained a start that reaches steady state (steady_valley and steady_duty rows), and the miss moved from slow_hot to slow_cold at 10% (4 crossings, rising dead time 0.55 ns).
A shorter high-side resistor (3.5 um) gave 0.51 ns and still 4 crossings.

The dead-time delay was then moved behind the interlock.
Each side's delay now starts when its own request has arrived and the other side's output has fallen, so the spread of the other side's turn-off path no longer enters the dead time.
The output gate's series pull-ups went to 48 um, the delay's inverter to 8 and 12 um, and both resistors to 1 um, which leaves the delay mostly to gates.

## Result

All fifteen corner and duty runs gave 2 crossings, with rising dead times of 0.24 to 0.52 ns.
A later change that strengthened the gh pull-up (1.2 to 1.6 mm, against transient failures at 50% duty) slowed the high side's turn-on by about 0.03 ns, and slow_cold at 10% went back to 4 crossings at 0.46 to 0.49 ns.
Widening the turn-on path of buffer_hs did not bring it back.

## Where this leaves the row

The count at slow_cold and 10% is decided by whether sw has passed 50% of vin when gh starts to fall, and the weak reversal there lifts sw to only about 50%.
The sensitivity is a few tens of picoseconds of dead time, below what the gate-based delay holds over corners.
A dead time that follows sw itself, or a smaller gate-drain charge of switch_hs, would remove the dip; neither is in this architecture.
The row stays pending with its best figure, 4 crossings at slow_cold and 10% duty, 2 everywhere else.
