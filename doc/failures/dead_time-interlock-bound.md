# Falling dead time set by the interlock, not by the delay

With the tapered buffers, the falling dead time fell to 0.18 ns at fast_cold and 10% duty, under the 0.2 ns minimum.
Lengthening the low side's resistor from 5.2 to 8 um moved it by less than 0.01 ns.
The delay started with the shifter's edge, in parallel with the high side's turn-off path, and at every corner it ran out before the high side's output had fallen.
The low side then turned on as soon as the interlock let it, and the dead time was only the output gate and the buffer skew.
The same held for the rising dead time at the fast corners.

Each side's delay now starts only when its own request has arrived and the other side's output has fallen, through a third series pull-up on the delay's input.
The dead time is then the delay plus the gates after it, and the spread of the other side's turn-off path drops out.
The output gate's pull-ups are 48 um, so that this gate path stays short.
Over the fifteen corner and duty runs the rising dead time is 0.23 to 0.53 ns and the falling one 0.29 to 0.60 ns.
