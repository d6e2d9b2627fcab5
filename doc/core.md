# Drawn core

The drawn core is level_shifter and dead_time, both written by one Magic Tcl script, layout/core.tcl. `make layout` runs it once and writes build/layout/level_shifter.gds and build/layout/dead_time.gds. Every device comes from the kit's own generator. The script places devices in rows, each row in its own guard ring with a dummy at both ends, and wires them on metal2 tracks above and below each row, joined on metal3 spines that run beside a vertical axis. Each cell has one ground, vss, which is also the substrate tap.

![Drawn core, level_shifter on the left and dead_time on the right](core.png)

The picture is drawn from the two GDS files by layout/plot.py. You can redraw it with `make plot`.

## Cells

| Cell | Size | Area | Devices | Wiring (extracted) |
|---|---|---|---|---|
| level_shifter | 98.8 x 144.3 um | 14,252 um2 | 44 | 676 fF |
| dead_time | 203.1 x 338.5 um | 68,742 um2 | 193 | 3,063 fF |

The level shifter is described in the Layout section of "Level shifter". dead_time has the ports of its schematic, each labelled on its metal3 spine in the top cell. The inner nets that the dead-time bench probes (h_reqb, t_holdb, l_reqb, l_reqbd) and those that benches/sense_start.sp sets through its operating point (t_swx, t_ct, t_done, t_doneb, t_rel, t_relb) are labelled the same way, so the extracted netlist keeps their names even where LVS fails. They are no ports.

| Port | Direction | Function |
|---|---|---|
| hs_p, hs_n, ls_p, ls_n | input | the level shifter's rails |
| vbp, vbn | input | bias from the bias cell |
| sw, gl, gh | input | switching node and the two switch gates, sensed by the correction |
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
| sense rows | the devices on the timer capacitor (t_ct), the sw divider (t_swx) and the clear (t_clear), with the divider's preset and restore PMOS (MPswp, MPswg) at the end of the PMOS row, where their wiring moved t_ct's least |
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

Run: `signoff run signoff/core.toml` on the final layout, capacitance only. Its verdict was SIGNOFF PASS, with every row met at every corner. The device counts are LVS's, after parallel devices are merged and dummies dropped.

| Check | level_shifter | dead_time |
|---|---|---|
| DRC, KLayout and Magic | no violation | no violation |
| LVS | 44 devices and 9 ports match | 193 devices and 13 ports match |
| planted fault (Ch top plate open) | | caught by LVS (h_rc split in two) |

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

The figures below come from that run of `signoff run signoff/core.toml`, on the extracted netlists (ns):

| Corner | path_hs | path_ls | on_hs | on_ls | off_hs | off_ls | hold | lag |
|---|---|---|---|---|---|---|---|---|
| typical | 0.130 | 0.150 | 0.702 | 0.754 | 1.445 | 1.211 | 0.861 | 0.895 |
| slow_cold | 0.137 | 0.164 | 0.807 | 0.837 | 1.706 | 1.333 | 1.065 | 0.970 |
| slow_hot | 0.188 | 0.220 | 0.926 | 1.005 | 1.731 | 1.694 | 0.911 | 1.234 |
| fast_cold | 0.096 | 0.109 | 0.535 | 0.566 | 1.178 | 0.917 | 0.754 | 0.691 |
| fast_hot | 0.132 | 0.147 | 0.622 | 0.683 | 1.119 | 1.176 | 0.561 | 0.879 |

Both turn-off paths meet 0.15 ns at typical and 0.3 ns at every corner, and both turn-on edges lie inside their windows at every corner. The margin is smallest on the low side's path at typical, 0.1498 ns against 0.15 ns. The low side's path is still 0.01 to 0.03 ns slower than the high side's.

The level shifter's delays in the same run are 0.324 ns (rising) and 0.316 ns (falling) at typical, against 0.35 ns, and at most 0.467 ns (rising, slow_hot) over the corners, against 0.9 ns.

Every macro bench in signoff/samdriv.toml simulates both cells from their extracted netlists. The results are in the README and in "Pulse-width correction in dead_time", section Results.

## Turn-off path on the extracted core

An earlier state of the layout and the schematic missed both turn-off rows at typical (0.205 and 0.272 ns against 0.15 ns) and at slow_hot (0.314 and 0.393 ns against 0.3 ns). hs_on and ls_on carried 127 and 131 fF of wiring: both cross the axis, because each side's output gates the other side's interlock (MO5, MPoe, MO6), and they ran on neighbouring metal3 spines with 26 fF between them. hs_on also ran 210 um down to MO9h, which no side plan named, so it fell into the timer's NMOS rows. Each output was pulled down through a series stack of MO3 (20 um) over MO7 (24 um), and the low side's l_reqbd was lifted by a 6 um MPlx2 from the lag's slowly falling l_rq1.

Copies of that extracted netlist, edited and simulated with ngspice on the deck that `signoff sim signoff/core.toml dead_time` writes, separated the causes. The table gives the path of the high side, then the low side (ns). A copy that changes one side gives that side alone. The rows with MO9h in the side row use the layout redrawn with MO9h in side_only and extracted by `signoff extract signoff/core.toml dead_time`.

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

The design now has MO9h in side_only next to MK3h, MPlx2 at 18 um, MO3 at 48 um and MO7 at 56 um on both sides, and LAG_N at 0.8 um to centre the duty error again, which gives the table above.

An earlier state still, before the hold was closed at the end of the clear, left the high side held for good on the extracted core at typical, slow_cold and slow_hot, because the clear released about 1.5 ns after sw had risen and the sw sense missed the rise ("dead_time: the high side held for good on the extracted core" in doc/failures/).

## Known problems

- The layout fault is aimed at LVS. Ch is about 20 fF behind about 1 kohm, so leaving its top plate open shortens on_hs by about 20 ps, well inside the window at every corner.
- The wiring of the drawn core lengthens the release of the correction's hold, so at low duty the sw pulse is set by the release and not by pwm. This is behind the misses of the macro on the extracted core: the duty error at slow_hot and 10% and the nonlinearity (see signoff/pending). The four crossings at slow_cold and 10% come from the weak reversal there (see the attempts on sw_crossings).
