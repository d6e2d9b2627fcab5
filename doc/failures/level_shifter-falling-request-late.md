# Level shifter's falling request late at typical

The shifter's own bench put the falling rail of a falling request (hs_p, ls_n) 0.42 to 0.45 ns after pwm at typical, against 0.35 ns, while the rising request took 0.33 ns. The falling request passed three gates (pwm_b, the NOR or NAND, and an inverter into the input device) and the rising request two, each into about 190 fF of input gate. The 0.1 ns between the two edges also lengthened every sw pulse. At ss, -40 C, vdd 1.62 V and vdrv 3.6 V the pull-down stack carried only 1.96 times the current of the latch PMOS (8/0.6 um) at vdrv/2.

The falling request now comes from a NAND or NOR driven by pwm itself, and the rising request from the same gates driven by pwm_b, with the pwm-driven pull-ups a little weaker so that the two edges arrive together. The latch PMOS is 8/0.7 um, which gives a ratio of 2.2 at that crossing. The same bench now gives 0.26 to 0.27 ns at typical and 0.48 to 0.50 ns at the crossing, with the two edges within 0.03 ns of each other at every corner.

The late falling request had also lengthened every sw pulse by 0.1 to 0.2 ns. With the dead-time generator as it stands on this branch, the duty bench (schematic) moved as follows once the two edges were matched, so the duty rows must be rerun with the pulse-width correction in place.

| Corner, duty | Duty error before | Duty error after | sw crossings per period, before and after |
|---|---|---|---|
| typical, 10% | 0.36% | 0.87% | 2, 4 |
| slow_cold, 10% | 0.36% | 1.33% | 4, 2 |
| slow_hot, 10% | 0.97% | 1.61% | 2, 2 |
| fast_cold, 10% | 0.47% | 0.07% | 2, 2 |
| fast_hot, 10% | 0.52% | 0.11% | 2, 2 |
| typical, 50%, vin 3.6 V | 1.41% | 0.95% | 2, 2 |
| slow_cold, 50%, vin 3.6 V | 1.51% | 0.96% | 2, 2 |
| typical, 90% | 1.26% | 0.84% | 2, 2 |
| slow_hot, 90% | 2.37% | 1.77% | 2, 2 |
