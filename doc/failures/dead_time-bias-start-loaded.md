# dead_time: a timer that slowed the bias start-up

With the timer's units tied straight to vbp and vbn (three W4 L2 PMOS and seven W2 L2 NMOS), the wake bench (schematic) printed bias_settle_ns of 192 ns at typical and 292 ns at slow_hot, against 120 ns. The units added about 150 fF of gate to the two bias nodes, which slowed the beta multiplier's start, and their drains, swinging by about 1 V at each charge and discharge, kicked vbn by 1.4% and vbp by 2.6% in every period, so vbn never stayed within 2% of its final value.

The timer now takes one W2 L2 unit from vbn, which feeds a local vbp diode (MPD); a copy of it (MBP) feeds a local vbn diode (MND), and the charge and discharge units mirror those local diodes. Between charges and discharges the unit currents are steered into diodes that sit near the level of C_T (MNsink, MPdump), so the units' drains barely move. After the change the wake bench gave 87 ns at typical and 101 ns at slow_hot.
