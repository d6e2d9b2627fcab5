# dead_time: slow on the extracted core

With the drawn dead_time simulated from its extraction, the duty bench at typical and 50% duty gave a duty error of +4.56%, against 0.69% on the schematic, and slow_hot at 10% gave +12.9%.
The cause is the wiring of the drawn core, about 2.4 pF in dead_time, with 30 to 140 fF on many timer and output nets (ls_on, hs_on, h_reqb, t_holdb, t_relset, t_swb, t_clearb, t_cmp, t_idle, the side latches).
The gates had been sized for the schematic's loads alone, so most edges of the hold and of the side latches were two to three times slower.

Four effects added up.

- The sw sense divider node (t_swx) carries about 30 fF of wiring to ground, which lowered its ratio from about 0.7 to 0.55 and raised the sw trip. With the 2 um sense inverter driving 60 fF, t_swb fell 0.39 ns after sw, and the charge window at 50% duty was 0.43 ns instead of 0.03 ns.
- C_T carries about 40 fF of wiring, including about 7 fF to sw and t_swx, so the sw edge lifts it by about 0.2 V. At the old discharge current the fixed part of the hold grew from 0.4 ns to about 1.4 ns.
- The side latches (2 um gates on 40 to 50 fF) did not flip on the short rail pulses at 10% and 90% duty, so the request waited for the complement rail.
- The release latch (minimum gates on about 50 fF each) missed its reset within the short clear at 90%, so the hold never acted there.

The resizing for the wiring is now in the design. Each timer current is twice the bias's unit (MBN is W4 L2), so the ramps keep their schematic slopes on the larger C_T, and k stays 3/7 because both mirror chains scale together. The divider is CSW 8.3 x 8.3 um over CSG 2 x 2 um, which gives about 0.7 with the wiring counted, and the sense inverter is 8/8 um. The side latches, the release latch, the clear, the hold and the output stacks have stronger devices, and LAG_N is 1.0 um to re-centre the low side's lag against the extracted delays.

Probed duty runs on the extracted core found more causes.

- At 90% the level shifter lifts hs_n only to about 2 V within the 2 ns low pulse at slow_hot. The rail inverter h_nb (2 um N) never fell, the side latch was not set, and the request came back only through hs_p's slow rise, about 3 ns late. MNnb is 16 um (trip near 1.1 V) and the side latch's NANDs are 16 um P (X_lr) and 12 um N (X_ls), so the latch flips within the pulse.
- At slow_cold and 90% ls_on is on for only about 0.5 ns. The clear (MNclra 2 um) and the release latch's reset (4 um gates on 60 to 110 fF) missed it in every other period, so the next period had no hold. MNclra is 12 um, rlr has 12 um P and rlq 12 um N.
- The wiring of vbp ran beside t_holdb and ls_on, whose edges moved vbp by about 0.28 V and vbn by up to 11% in every period, so the wake bench never saw vbn within 2% for good. The bias cell now gives vbp from its own unit branch, the vbp spine runs between the supply spines, and CBP sits in the side MIM row (see "Bias start-up with the drawn dead_time").
- C_T's spine ran beside those of sw and t_swx (3.6 and 3.5 fF), so each rise of sw lifted C_T about 0.2 V above the comparator's trip, and the hold's fixed part reached 1.6 ns at slow_cold. t_ct's spine now runs between the supply spines, under 0.6 fF from sw and t_swx.
- With MO9h beside the high side's keeper, MPlx2 at 18 um and MO3 and MO7 at 48 and 56 um for the core's turn-off rows, LAG_N is 0.8 um to centre the duty error again.

Four attempts are recorded in "Duty error on the extracted core, attempt 1" to "attempt 4". The macro benches in signoff/samdriv.toml now simulate the extracted dead_time and level_shifter.

## Result

One run of `signoff run signoff/samdriv.toml` on the final design, with both cells extracted and the gh sense of "dead_time: the output filter rings at low duty on the extracted core", gave, without mismatch, duty errors of -0.94% to +1.56% at fourteen of the fifteen corner and duty points, delays of 1.75 to 4.13 ns and dead times of 0.30 to 0.80 ns (rising) and 0.41 to 1.06 ns (falling); the table is in "Pulse-width correction in dead_time", section Results. Two misses are left, both at 10% duty and both in signoff/pending with their attempts: the duty error of +3.71% at slow_hot, and four crossings of vin/2 in a period at slow_cold.
