# sw_crossings, attempt 4: extracted level shifter at fast_hot

## Miss

With the extracted level shifter, the duty bench counted 4 crossings of 50% of vin at fast_hot and 10% duty, and 2 with its schematic (`signoff sim signoff/samdriv.toml duty --corner fast_hot --samples 0 --at duty=0.1`, dead_time and the buffers as schematics).
The shifter's falling rails arrive about 0.05 ns later on both edges, which leaves the pulse width alone.
Its rising rails (hs_p and ls_n at the rising edge of sw) arrive about 0.19 ns later, because the weak latch PMOS (8/0.7 um) lifts about 25 fF of drawn wiring per rail, 7 fF of it to the complement rail.

In dead_time, hs_p then reaches the side latch so late that h_sb falls while hs_on is rising, not 0.2 ns before it.
Through the gates of MEh and MBh it pulls h_reqb about 0.1 V lower under MO1h, hs_on rises about 10 ps sooner after ls_on falls, and the rising dead time shortens from 0.357 to 0.351 ns.
The coil valley also weakens from -56.3 to -55.2 mA.
Both lower the plateau that the reversal gives sw in the rising dead time, from 1.89 to 1.80 V (50% is 1.80 V), and the fall of gh pulls sw back through 50% for about 10 ps.

## Change

Each change was made in a copy of the run's deck and extracted netlist. The hold MIMs were enlarged later, and the same run on that layout gives the same figures.

| Change | Crossings | Rising dead time | Valley |
|---|---|---|---|
| none (extracted) | 4 | 0.351 ns | -55.2 mA |
| wiring of hs_p and ls_n removed | 4 | 0.356 ns | -54.4 mA |
| latch PMOS 9/0.7 um | 2 | 0.356 ns | -55.4 mA |
| latch PMOS 10/0.7 um | 2 | 0.357 ns | -55.5 mA |
| latch PMOS 12/0.7 um | 2 | 0.357 ns | -55.5 mA |

Removing the rail wiring restores the dead time, but the faster turn-off shortens the pulse and weakens the valley, so the count stays at 4.
With the latch PMOS at 10/0.7 um in the schematic and the layout, the duty bench gave 2 crossings at fast_hot and slow_cold at 10%, 50% and 90% duty.

## Result

The wider PMOS was taken back.
At ss, -40 C, vdd 1.62 V and vdrv 3.6 V the pull-down stack must carry at least twice the latch PMOS current at vdrv/2, and it carries 2.2 times at 8 um, which scales to 1.96 times at 9 um and 1.76 times at 10 um.
Keeping that margin with a wider PMOS needs a wider stack too, which loads the input gates and the rails.

The count is still decided by a plateau of sw within tens of millivolts of 50%, which a few picoseconds of dead time or about 1 mA of valley move.
The level shifter only tips it, and the sensitivity itself lies in dead_time's turn-on path and the gate-drain charge of switch_hs, as attempt 3 found.
