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

Probed duty runs on the extracted core found three more causes, each fixed by sizing.

- At 90% the level shifter lifts hs_n only to about 2 V within the 2 ns low pulse at slow_hot. The rail inverter h_nb (2 um N) never fell, the side latch was not set, and the request came back only through hs_p's slow rise, about 3 ns late. MNnb is 16 um (trip near 1.1 V) and the side latch's NANDs are 16 um P (X_lr) and 12 um N (X_ls), so the latch flips within the pulse.
- At slow_cold and 90% ls_on is on for only about 0.5 ns. The clear (MNclra 2 um) and the release latch's reset (4 um gates on 60 to 110 fF) missed it in every other period, so the next period had no hold. MNclra is 12 um, rlr has 12 um P and rlq 12 um N.
- The wiring of vbp ran beside t_holdb and ls_on, whose edges move vbp by about 0.28 V and vbn by up to 11% in every period, so the wake bench never sees vbn within 2% for good. CBP now sits in the side MIM row, which halves vbp's wiring, but the kick is not yet small enough.

The three attempts are recorded in "Extracted dead_time, attempt 1" to "attempt 3". Until every row holds, the macro benches simulate the dead_time schematic, and signoff/pending says so.

## Result

Extracted core, `signoff sim signoff/samdriv.toml duty --corner C --samples 0 --at duty=D`, no mismatch (run r3_matrix). The full table is in "Extracted dead_time, attempt 3", section Result. Twelve of fifteen points meet every duty row, with the duty error within +0.13% to +1.70% there.

| Corner | Duty | duty_error (%) | dead_time_rise (ns) | Crossings | Row missed |
|---|---|---|---|---|---|
| slow_cold | 10% | +1.14 | 0.70 | 4 | sw_crossings |
| slow_cold | 90% | +3.06 | 0.58 | 2 | duty_error |
| slow_hot | 10% | +3.81 | 0.79 | 4 | duty_error, sw_crossings |

At 10% sw rises through vin/2 on the weak coil valley about 0.33 ns after gl falls and falls back before gh turns on, because the high side's turn-on path takes 0.9 ns from ls_on to hs_on at slow_hot (about 430 fF on hs_on). At slow_cold and 90% the hold's fixed part, about 1.0 ns from the request going off to hs_on falling, exceeds the low side's lag of 0.87 ns.

The wake bench on this design gave wake_ns 152 ns and bias_settle_ns 296 ns at typical (run r3_wake_typical), against 120 ns.

The dead_time schematic with these sizes, which the macro benches still simulate, gave duty errors of -0.80% to +0.65% at typical and slow_hot and 10%, 50% and 90% duty, but sw crossed vin/2 four times at typical and 10% (run r3_schematic, `--schematic`), so the sw_crossings row now misses on the schematic there as well.
