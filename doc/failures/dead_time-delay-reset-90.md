# dead_time: a rising dead time of 0.199 ns at fast_hot and 90%

Moving the hold's cut device to the source side of hs_on's pull-down stack took about 40 ps of load off hs_on, and the duty bench (schematic) then printed a rising dead time of 0.199 ns at fast_hot and 90% duty, against the 0.2 ns minimum, while 10% and 50% gave 0.34 and 0.29 ns. At 90% the high side's request is off for only about 2 ns, and the 1 um device that resets the turn-on delay (MNenh) did not empty the delay's capacitor within that time, so the next delay started part-charged.

MNen is now 3 um on both sides. The same run then gave 0.338 ns, and the fifteen corner and duty runs gave rising dead times of 0.26 to 0.55 ns.
