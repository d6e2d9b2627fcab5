# vdd-absent hold loaded by its drawn wiring

With the extracted level shifter, the powerup bench gave 34.9 mA of coil current at fast_hot with both latches started on (state 3), against 0.80 mA on the schematic. The hold node runs on a metal3 spine on each side of the axis and on metal2 tracks to both channels, the detector and the MIM row, and the extraction gives it 20 fF to vss. The 6 x 6 um MIM then lifted hold to only 0.69 vdrv during the ramp (0.81 on the schematic), so MHh and MHl pulled the true rails under 0.1 V only once vdrv had reached 0.98 V (0.80 V on the schematic). By then the gate buffers had begun to work while hs_on and ls_on still sat near vdrv/2, and both switches conducted for about 10 ns at vdrv 1.0 V. gh and gl were back at their rails long before vdrv passed 3.0 V.

Adding 20 fF from hold to vss in the schematic reproduced the miss (35.8 mA), and removing it from the extraction cleared it (1.0 mA). The hold capacitor is now two 8 x 8 um MIMs (CHh, CHl), one at each end of the MIM row, which keeps the row symmetric. The drawn hold node carries 23 fF of wiring to vss, hold reaches 0.85 vdrv during the ramp, and the rails are under 0.1 V at vdrv 0.79 V. On the earlier extraction, the two 8 x 8 um MIMs still met the row with 25 fF more on hold (1.0 mA), so the wiring can about double before the margin is gone.

The powerup bench on the extracted shifter (`signoff sim signoff/samdriv.toml powerup`, all five corners and four states) now gives at most 1.07 mA (fast_cold state 2, slow_cold state 3) and 0.79 mA at fast_hot state 3.
