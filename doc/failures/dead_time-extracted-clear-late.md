# dead_time: the high side held for good on the extracted core

On the extracted dead_time of an earlier state, the dead-time bench at typical, slow_cold and slow_hot showed the high side held on for the rest of the run.

Cause: the sw sense divider (t_swx) was held at 0 V while t_clear was high, and t_clear fell through a stack of two 2 um PMOS (t_clearb) and an inverter after ls_on fell. gl falls through buffer_ls at about the same time, and at 50% duty the node swings at once. On the schematic at typical, t_clear fell 0.06 ns after sw had risen, and the divider survived only because its reset device was weak. On the extracted core, with 62 fF of wiring on t_clearb and 17 fF on t_clear, it fell about 1.5 ns after sw had risen, so the sense missed the rise. The hold then waited for the overflow detector, which cannot trip while the discharge runs, and hs_on stayed high. In copies of that extraction, a quarter of the wiring on t_clearb and t_clear still left the high side held at typical, and the placements tried (timer rows of 25 to 90 um, the clear gates in the sense rows) left 53 to 70 fF on t_clearb, so no placement alone could mend it.

Fix, in the circuit: the hold now closes at the end of the clear, as ls_on falls. The clear is a NOR of ls_on and t_idle with 24 um pull-ups, the ls_on device next to the output, and a 12 um pull-down, so t_clearb rises 0.15 to 0.28 ns after ls_on falls, well before the node swings. The present layout runs the dead-time bench at every corner (see "Drawn core", Results).
