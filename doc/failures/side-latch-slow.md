# Side latch too slow for a 2 ns pulse

At 90% duty and typical, the duty bench printed a rising dead time of 0.14 ns and a duty error of 10.8%. The high side's side latch in dead_time records the last complete rail state, and it flipped only 3.5 ns after pwm fell. The shifter's latch pull-up (pfet 2/0.6 um) took 2.5 ns to lift the rail to 90% against about 50 fF, and the inverters that read the rails had weak pull-downs, so they answered only near the top of the rail. A turn-on request that came 2 ns after the turn-off was then read as the rail's slow pull-up, and the high side turned on late.

The shifter's latch PMOS is now 8/0.6 um, which lifts the rail in 1.0 ns at typical while the pull-down edge at the 1.62 V, 3.6 V crossing stays at 0.72 ns (ss, -40 C, in the shifter's own bench). The rail inverters read mid-rail and the side latch is 2 um, so the latch flips 1.4 ns after the edge at typical. The 90% duty error at typical is now 2.0%.
