# sw_crossings, attempt 1: tapered gate buffers

## Miss

At slow_hot and 10% duty the duty bench counted 4 crossings of 50% of vin in a period, with a rising dead time of 0.48 ns and a coil valley of -39 mA.
The reversal lifts sw to about 1.6 V (53% of vin) when the high side starts to turn on.
As gh falls, the gate-drain charge of switch_hs pulls sw down by about 0.3 V before the channel conducts, so sw dips back through 50% for about 0.1 ns.

## Change

buffer_hs and buffer_ls were tapered to five and four stages with a fan-out near 3, and their turn-off and turn-on paths were matched within 0.1 ns at every corner (doc/failures/buffer-short-request.md).
The aim was a shorter and steadier rising dead time at the slow corners.

## Result

The rising dead time at slow_hot and 10% stayed at 0.47 to 0.48 ns and the count stayed at 4.
The 90% runs at slow_hot, which had failed outright, were measured, and every other corner and duty gave 2.
Runs of the duty bench, schematic, signoff sim at each corner.
