# Side latch too slow for a 2 ns pulse

At 90% duty and typical, the duty bench printed a rising dead time of 0.14 ns and a duty error of 10.8%. The high side's side latch in dead_time records the last complete rail state, and it flipped only 3.5 ns after pwm fell. The shifter's latch pull-up (pfet 2/0.6 um) took 2.5 ns to lift the rail to 90% against about 50 fF, and the inverters that read the rails had weak pull-downs, so they answered only near the top of the rail. A turn-on request that came 2 ns after the turn-off was then read as the rail's slow pull-up, and the high side turned on late.

The shifter's latch PMOS is now 8/0.6 um, which lifts the rail in 1.0 to 1.1 ns at typical while the pull-down edge at the 1.62 V, 3.6 V crossing (ss, -40 C) stays at 0.59 to 0.76 ns from pwm, in the shifter's own bench. The rail inverters now read mid-rail and the side latch is 2 um. In the duty run that followed, the latch flipped 1.4 ns after the edge at typical and the 90% duty error there was 2.0%.
