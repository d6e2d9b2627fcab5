# Bias start-up with the drawn dead_time

With the extracted dead_time in the wake bench, bias_settle_ns was 296 ns at typical against 120 ns, and 89 ns with the same sizes on the schematic.
Two effects added up.

- The drawn vbp net carries about 150 fF of wiring, half of it to vdrv, on top of the MST gates and CBP. That load sat inside the beta multiplier's loop, which recovers slowly from the start-up's undershoot of vbp, so vbn was still 3.4% from its final value 130 ns after en.
- The vbp spine ran beside the spines of t_holdb (21 fF) and ls_on (10 fF). Their edges kicked vbp by about 0.28 V in every period, and through the loop they moved vbn by up to 11%, so vbn never stayed within 2% for good.

The bias cell now gives vbp from its own unit branch (MO1, a W2 L2 NMOS at vbn, into MO2, a W4 L2 PMOS diode), and the loop's own PMOS node (vbp_core) carries no load outside the cell. MD3 pulls vbp to vdrv in power-down, as MD2 does for vbp_core. The branch adds about 10 uA at typical.
In dead_time the vbp spines sit between the vdrv and vss spines, nearest the axis, and CBP sits in the delay MIM row next to the MST devices, so vbp's spine no longer reaches the timer rows.

A block deck with the extracted load on vbp (two MST gates, CBP, 96 fF to vdrv and 49 fF to vss) settled vbn within 2% in 37 ns at typical and at slow_cold, against 115 ns and 108 ns before, and the output vbp within 2% of its gate drive in 72 to 86 ns.
The wake bench on the extracted core then gave bias_settle_ns of 37.5 ns at typical, with vbn kicks under 2% once the switching starts.
