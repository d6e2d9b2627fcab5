# Drawn core

The drawn core is level_shifter and dead_time, both written by one Magic Tcl script, layout/core.tcl. `make layout` runs it once and writes build/layout/level_shifter.gds and build/layout/dead_time.gds. Every device comes from the kit's own generator. The script places devices in rows, each row in its own guard ring with a dummy at both ends, and wires them on metal2 tracks above and below each row, joined on metal3 spines that run beside a vertical axis. Each cell has one ground, vss, which is also the substrate tap.

![Drawn core, level_shifter on the left and dead_time on the right](core.png)

The picture is drawn from the two GDS files by layout/plot.py. You can redraw it with `make plot`.

## Cells

| Cell | Size | Area | Devices | Wiring (extracted) |
|---|---|---|---|---|
| level_shifter | 91.1 x 142.3 um | 12,960 um2 | 43 | 655 fF |
| dead_time | see the GDS | 47,626 um2 | 187 | about 2.4 pF |

The level shifter is described in the Layout section of "Level shifter". dead_time has the ports of its schematic, each labelled on its metal3 spine in the top cell. The inner nets that the dead-time bench probes (h_reqb, t_holdb, l_reqb, l_reqbd) are labelled the same way, so the extracted netlist keeps their names even where LVS fails. They are no ports.

| Port | Direction | Function |
|---|---|---|
| hs_p, hs_n, ls_p, ls_n | input | the level shifter's rails |
| vbp, vbn | input | bias from the bias cell |
| sw, gl | input | switching node and low-side gate, sensed by the correction |
| hs_on, ls_on | output | inputs of buffer_hs and buffer_ls |
| vdrv | supply | 3.0 to 3.6 V |
| vss | ground | the one ground and the substrate |

## Placement of dead_time

dead_time takes its devices from the schematic's netlist, build/xschem/dead_time.spice, so the layout always has the schematic's sizes and nets. The script itself holds only the placement plan, which names the instances row by row. A device wider than 6 um is split into fingers of at most 6 um.

From top to bottom, the cell contains:

| Rows | Content |
|---|---|
| three device rows and a resistor row on each side of the axis | the high side (h) on the left and the low side (l) on the right, mirror images of each other. Row 1 holds the 48 um output and delay-start PMOS, row 2 the request gate and side latch PMOS, row 3 all NMOS of the side, row 4 the delay resistor between two dummy resistors. |
| delay MIM row | Ch left and Cl right of the axis, with a dummy MIM at both ends |
| matched mirror rows | the charge units MCU0 to MCU2 around the local vbp diode MPD and its copy MBP, then the discharge units MDU0 to MDU6 around the local vbn diode MND and the vbn unit MBN, each unit of the row's own size with dummies of the same size |
| timer rows | every device that no plan names, PMOS and NMOS apart, in schematic order and cut into rows of about 50 um |
| sense rows | the devices on the timer capacitor (t_ct), the sw divider (t_swx) and the clear (t_clear) |
| timer MIM row | CSG and CSW left, CT and CBP right, with a dummy MIM at both ends |

The devices that only one side has (the hold keeper of the high side, the lag inverters of the low side) sit next to the axis, because the lag inverters drive their nets with a 0.7 um NMOS. The side with the narrower group of such devices starts further out, so that the shared devices still mirror exactly about the axis. Dummy devices and dummy MIMs have all their terminals on vdrv (PMOS) or vss (NMOS, resistors, MIMs), so that LVS drops them.

Nets that reach both sides cross the axis once, on a bridge track below the side rows, and from there on only the left spine continues down. Spines that serve the timer rows alone reuse the slots of side spines that end above them. dead_time's tracks are on a 0.6 um pitch and its spines on a 0.9 um pitch, against 0.8 um and 1.2 um in the level shifter.

## Changing dead_time

When the schematic changes, `make layout` redraws dead_time from the new netlist.

- A new size needs no edit.
- A new gate in the timer needs no edit either, because its devices fall into the timer rows. A removed or renamed device that a plan names stops the script with a message that names it, and you then edit that plan.
- A new MIM must be given a place in one of the two MIM rows (mim_sides or mim_timer). The script stops otherwise.
- A new device of the sides goes into side_plan (both sides, with @ for h or l) or side_only (one side).

## Results

Run: `signoff run signoff/core.toml` on the final layout, capacitance only.

| Check | level_shifter | dead_time |
|---|---|---|
| DRC, KLayout and Magic | no violation | no violation |
| LVS | 43 devices and 9 ports match | 187 devices and 12 ports match |
| planted fault (Ch top plate open) | | caught by LVS |

The dead-time bench (benches/dead_time.sp) is the macro's own duty bench at 50% duty, so that dead_time is driven by the level shifter and the bias cell, loaded by both buffers, and sees gl and sw from the real power stage and coil. Every edge is taken between vdrv/2 points. The turn-off rows judge the turn-off path alone, because the hold of the pulse-width correction and the low side's lag are part of the correction's timer offset, which the duty-error budget carries. The bench also prints the whole turn-off edges, the hold and the lag, and no row judges them.

| Figure | Edge | Limit |
|---|---|---|
| path_hs_ns | the later of h_reqb rising and t_holdb rising (the hold's release) to hs_on falling | 0.15 ns typical, 0.3 ns at every corner |
| path_ls_ns | l_reqbd rising (the lag inverters' output) to ls_on falling | 0.15 ns typical, 0.3 ns at every corner |
| on_hs_ns | ls_on falling to hs_on rising | 0.35 to 1.5 ns |
| on_ls_ns | hs_on falling to ls_on rising | 0.25 to 1.5 ns |
| off_hs_ns | hs_p falling to hs_on falling, the whole edge | none |
| off_ls_ns | ls_p falling to ls_on falling, the whole edge | none |
| hold_ns | h_reqb rising to t_holdb rising | none |
| lag_ns | l_reqb rising to l_reqbd rising | none |

The turn-off limits are the turn-off path's budget, which asks for the two sides to match as well. The turn-on window comes from the dead-time limit of 0.2 to 1.5 ns at the switch gates. The buffers only ever shorten the generator's turn-on edge on its way to the gates. At the fast corners, where the edge is shortest, they take up to 0.15 ns off the rising edge of sw and up to 0.05 ns off the falling one (schematic, the bench's gate_rise_ns and gate_fall_ns), so these are added to the 0.2 ns minimum.

The figures below come from `signoff run signoff/core.toml` on the design with the probe labels, on the extracted netlists (ns):

| Corner | path_hs | path_ls | on_hs | on_ls | off_hs | off_ls | hold | lag |
|---|---|---|---|---|---|---|---|---|
| typical | 0.205 | 0.272 | 0.737 | 0.705 | 2.294 | 1.492 | 1.721 | 1.057 |
| slow_cold | 0.186 | 0.279 | 0.863 | 0.853 | 2.845 | 1.617 | 2.245 | 1.142 |
| slow_hot | 0.314 | 0.393 | 0.967 | 0.917 | 2.859 | 2.095 | 2.027 | 1.466 |
| fast_cold | 0.135 | 0.203 | 0.571 | 0.554 | 1.950 | 1.126 | 1.551 | 0.808 |
| fast_hot | 0.225 | 0.286 | 0.661 | 0.620 | 1.912 | 1.470 | 1.342 | 1.037 |

On the schematic (`signoff sim signoff/core.toml dead_time --schematic`, one run at each of typical and slow_hot) the path is 0.161 ns (high side) and 0.196 ns (low side) at typical, and 0.230 and 0.280 ns at slow_hot.

Both turn-on rows are met at every corner. Both turn-off paths miss 0.3 ns at slow_hot and 0.15 ns at typical, and meet 0.3 ns at the other three corners. The low side's path is 0.06 to 0.09 ns slower than the high side's at every corner. Known problems gives the causes, and signoff/pending lists the rows. An earlier state of the design, before the hold was closed at the end of the clear, left the high side held for good on the extracted core at typical, slow_cold and slow_hot (see Known problems).

samdriv.toml simulates the extracted level_shifter in every macro bench. dead_time stays a schematic there, because on its extracted netlist the duty rows are missed. With the state of dead_time just before MO9h was added, the duty bench gave +4.56% at typical and 50% and +12.9% at slow_hot and 10% (`signoff sim signoff/samdriv.toml duty --samples 0` with dead_time's layout key). A resizing for the wiring, tried afterwards, still missed four of fifteen points (doc/failures/dead_time-extracted-wiring.md). signoff/pending lists what is left.

## Known problems

The first item below was seen on the earlier state of dead_time named above.

- The high side is held for good on the extracted core at typical, slow_cold and slow_hot. The divider on sw (t_swx) is held at 0 V while t_clear is high, and t_clear falls through a stack of two 2 um PMOS (t_clearb) and an inverter after ls_on falls. gl falls through buffer_ls at about the same time, and the node swings at once at 50% duty. On the schematic at typical, t_clear falls 0.06 ns after sw has risen, and the divider survives only because its reset device is weak. On the extracted core (62 fF of wiring on t_clearb, 17 fF on t_clear) it falls about 1.5 ns after sw has risen, so the sense misses the rise. The hold then waits for the overflow detector, which cannot trip while the discharge runs, and hs_on stays high. In copies of the final extraction, a quarter of the wiring on t_clearb and t_clear (about 20 fF together) still leaves the high side held at typical, and only with none does the bench run. The placements tried here (timer rows of 25 to 90 um, the clear gates in the sense rows, the t_clearb loads there too) left 53 to 70 fF on t_clearb. The fix belongs in the circuit: the clear must release well before gl falls.
- Both turn-off paths miss 0.3 ns at slow_hot and 0.15 ns at typical on the extracted core. hs_on and ls_on carry 127 and 131 fF of wiring. Both cross the axis, because each side's output gates the other side's interlock (MO5, MPoe, MO6), and they run on neighbouring metal3 spines with 26 fF between them. hs_on also runs 210 um down to MO9h, which no side plan names, so it falls into the timer's NMOS rows. ls_on runs 290 um down to the clear gate (MPclra, MNclra) in the sense rows. Each output is pulled down through a series stack of MO3 (20 um) over MO7 (24 um).
- The low side is slower than the high side by 0.06 to 0.09 ns, at every corner. h_reqb is lifted by the 20 um MDh, while l_reqbd is lifted by the 6 um MPlx2 from the lag's slowly falling l_rq1, and both drive the same gates (MO1 at 48 um, MO3 at 20 um). l_reqbd rises in 0.55 ns (20 to 80%) at typical and 0.79 ns at slow_hot, so MO3l is still turning on as ls_on falls.
- The layout fault is aimed at LVS. Ch is about 20 fF behind about 1 kohm, so leaving its top plate open shortens on_hs by about 20 ps, well inside the window at every corner.

Copies of the extracted netlist from that run, edited and simulated with ngspice on the deck that `signoff sim signoff/core.toml dead_time` writes, separate the causes. The table gives the path of the high side, then the low side (ns). A copy that changes one side gives that side alone. The rows with MO9h in the side row use the layout redrawn with MO9h in side_only and extracted by `signoff extract signoff/core.toml dead_time`.

| Copy of the extraction | typical | slow_hot |
|---|---|---|
| as drawn | 0.205, 0.272 | 0.314, 0.393 |
| no wiring on hs_on and ls_on | 0.139, 0.209 | 0.238, 0.306 |
| no wiring on h_reqb, t_holdb and l_reqbd | 0.195, 0.235 | 0.287, 0.335 |
| no wiring on the stacks' inner nets (h_m7, h_m8, h_m10, l_m7, l_m8, l_m9) | 0.196, 0.260 | |
| no wiring in dead_time | 0.148, 0.185 | |
| MO9h drawn in the high side's NMOS row (hs_on 100 fF) | | 0.295, 0.398 |
| MO9h in the side row, MO3h and MO7h doubled | 0.104 (high side) | 0.170 (high side) |
| MPlx2 at 18 um | | 0.337 (low side) |
| MPlx2 at 18 um, MO3l and MO7l doubled | 0.138 (low side) | 0.205 (low side) |

The fix therefore needs the schematic as well as the layout: MPlx2 from 6 to 18 um, MO3h and MO3l from 20 to 40 um, MO7h and MO7l from 24 to 48 um, and MO9h placed in side_only next to MK3h. The rows with doubled devices show these changes, each added device drawn as a repeated instance. They load t_holdb more, which lengthens the hold by about 0.09 ns at typical, and they shorten the lag (0.96 against 1.06 ns at typical), so LAG_N must be set again against the duty error at 50%. These changes are not in the design yet.
