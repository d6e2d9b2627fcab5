# Drawn core

The drawn core is level_shifter and dead_time, both written by one Magic Tcl script, layout/core.tcl. `make layout` runs it once and writes build/layout/level_shifter.gds and build/layout/dead_time.gds. Every device comes from the kit's own generator. The script places devices in rows, each row in its own guard ring with a dummy at both ends, and wires them on metal2 tracks above and below each row, joined on metal3 spines that run beside a vertical axis. Each cell has one ground, vss, which is also the substrate tap.

![Drawn core, level_shifter on the left and dead_time on the right](core.png)

The picture is drawn from the two GDS files by layout/plot.py. You can redraw it with `make plot`.

## Cells

| Cell | Size | Area | Devices | Wiring (extracted) |
|---|---|---|---|---|
| level_shifter | 91.1 x 142.3 um | 12,960 um2 | 43 | 655 fF |
| dead_time | 147.1 x 300.8 um | 44,251 um2 | 187 | 2,357 fF |

The level shifter is described in the Layout section of "Level shifter". dead_time has the ports of its schematic, each labelled on its metal3 spine in the top cell.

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

The dead-time bench (benches/dead_time.sp) is the macro's own duty bench at 50% duty, so that dead_time is driven by the level shifter and the bias cell, loaded by both buffers, and sees gl and sw from the real power stage and coil. It prints four edges of the generator, each between vdrv/2 points:

| Figure | Edge | Limit |
|---|---|---|
| off_hs_ns | hs_p falling to hs_on falling | 0.15 ns typical, 0.3 ns at every corner |
| off_ls_ns | ls_p falling to ls_on falling | 0.15 ns typical, 0.3 ns at every corner |
| on_hs_ns | ls_on falling to hs_on rising | 0.35 to 1.5 ns |
| on_ls_ns | hs_on falling to ls_on rising | 0.25 to 1.5 ns |

The turn-off limits are the turn-off path's budget. The turn-on window comes from the dead-time limit of 0.2 to 1.5 ns at the switch gates. The buffers only ever shorten the generator's turn-on edge on its way to the gates. At the fast corners, where the edge is shortest, they take up to 0.15 ns off the rising edge of sw and up to 0.05 ns off the falling one (schematic, the bench's gate_rise_ns and gate_fall_ns), so these are added to the 0.2 ns minimum.

| Corner | off_hs, schematic | off_hs, extracted | off_ls, schematic | off_ls, extracted | on_hs, schematic | on_hs, extracted | on_ls, schematic | on_ls, extracted |
|---|---|---|---|---|---|---|---|---|
| typical | 1.041 | no value | 0.810 | no value | 0.488 | no value | 0.442 | no value |
| slow_cold | 1.220 | no value | 0.860 | no value | 0.553 | no value | 0.494 | no value |
| slow_hot | 1.342 | no value | 1.131 | no value | 0.646 | no value | 0.599 | no value |
| fast_cold | 0.866 | 2.148 | 0.610 | 1.106 | 0.374 | 0.536 | 0.331 | 0.532 |
| fast_hot | 0.894 | 3.012 | 0.808 | 1.445 | 0.439 | 0.624 | 0.412 | 0.589 |

All figures are in ns. The schematic figures come from `signoff sim signoff/core.toml dead_time --schematic` at each corner. Where the extracted run gives no value, the high side stays held and hs_on never falls (see below).

samdriv.toml simulates the extracted level_shifter in every macro bench. dead_time stays a schematic there, because on its extracted netlist the duty bench gives no sw edge in the measured periods at typical 50% and slow_hot 10% (`signoff sim signoff/samdriv.toml duty --samples 0` with dead_time's layout key, on the dead_time of that run). signoff/pending lists what is left.

## Known problems

- The high side is held for good on the extracted core at typical, slow_cold and slow_hot. The divider on sw (t_swx) is held at 0 V while t_clear is high, and t_clear falls through a stack of two 2 um PMOS (t_clearb) and an inverter after ls_on falls. gl falls through buffer_ls at about the same time, and the node swings at once at 50% duty. On the schematic at typical, t_clear falls 0.06 ns after sw has risen, and the divider survives only because its reset device is weak. On the extracted core (62 fF of wiring on t_clearb, 17 fF on t_clear) it falls about 1.5 ns after sw has risen, so the sense misses the rise. The hold then waits for the overflow detector, which cannot trip while the discharge runs, and hs_on stays high. In copies of the final extraction, a quarter of the wiring on t_clearb and t_clear (about 20 fF together) still leaves the high side held at typical, and only with none does the bench run. The placements tried here (timer rows of 25 to 90 um, the clear gates in the sense rows, the t_clearb loads there too) left 53 to 70 fF on t_clearb. The fix belongs in the circuit: the clear must release well before gl falls.
- The turn-off path is 0.8 to 1.3 ns on the schematic at 50% duty, against 0.15 ns typical and 0.3 ns worst. The high side's path includes the hold of the pulse-width correction and the low side's the two lag inverters, and both take most of that time. The extracted core adds wiring to both (hold and lag nodes carry 30 to 90 fF).
- The hold's release and the lag inverters move with wiring much more than the gates around them, so the two turn-off paths no longer match after extraction (2.15 against 1.11 ns at fast_cold). With the wiring of t_clearb and t_clear removed, the extracted core gives 2.41 ns and 1.47 ns at typical.
- The layout fault is aimed at LVS. Ch is about 20 fF behind about 1 kohm, so leaving its top plate open shortens on_hs by about 20 ps, well inside the window at every corner.
