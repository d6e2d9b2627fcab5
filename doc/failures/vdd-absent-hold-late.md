# vdd-absent hold late on a fast vdrv ramp

In the first powerup runs the coil reached 142 mA at slow_hot and 92 mA at fast_hot, with the high side's latch started on. The detector's pull-up (pfet 0.42/20 um, gate at vdd) carries only nanoamperes while vdrv is below about 1.4 V, so on a 1 us ramp it could not lift its node, and the two inverters behind it drove hold low while vdrv passed 0.9 to 1.4 V. The latch stayed where it started, hs_on in dead_time rose to about 1.1 V as vdrv passed 1.4 V, and the high side conducted for about 50 ns.

A 6 x 6 um MIM from hold to vdrv now lifts hold with the ramp, and hold drives the hold devices directly, without the inverters. The powerup bench gives at most 1.2 mA over the five corners and four start states, and hold still lets go between vdd 0.81 and 1.07 V.
