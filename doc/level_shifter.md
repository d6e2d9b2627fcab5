# Level shifter

The level shifter takes pwm and run in the vdd domain and drives two matched latch channels in the vdrv domain, one for the high side (hs_p, hs_n) and one for the low side (ls_p, ls_n). Every edge that sets timing is a pull-down. A channel's complement rail falls when its request rises and its true rail falls when its request falls, and the dead-time generator takes each edge from the rail that falls. A channel is off when its true rail is low and its complement rail is high.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| pwm | input | vdd | high asks for the high side, low for the low side |
| run | input | vdd | low forces both channels off |
| hs_p, hs_n | output | vdrv | high-side true and complement rails |
| ls_p, ls_n | output | vdrv | low-side true and complement rails |
| vdd | supply | 1.62 to 1.98 V | input gates and cascode gates |
| vdrv | supply | 3.0 to 3.6 V | latches and the vdd-absent hold |
| vss | ground | 0 V | the one ground, also the substrate |

## Normal operation

The requests are hs_req = pwm and run, ls_req = not pwm and run. A rising request reaches its input device through pwm_b and one NOR or NAND gate, and a falling request through one NAND or NOR gate driven by pwm itself, so neither edge has an extra inversion. The pwm-driven gates have slightly weaker pull-ups, which brings the two edges within 0.03 ns of each other. Each rail falls through a thin nfet_01v8 input device (40/0.5 um) under an nfet_g5v0d10v5 cascode (40/0.5 um) whose gate sits at vdd. The cascode limits the pull-down current and keeps the thin drain below vdd, helped by a 6 x 6 um MIM on that drain. The latch PMOS (8/0.7 um) is weakened by length, so that at ss, -40 C, vdd 1.62 V and vdrv 3.6 V the pull-down stack carries 2.2 times its current at vdrv/2. Each device's reason for its size is written beside it in xschem/level_shifter.sch.

## vdd-absent hold

While vdrv is up and vdd is missing, the hold node follows vdrv and two nfet_g5v0d10v5 devices (MHh, MHl) pull both true rails low, so both channels read off, gh sits at vin, gl at vss, and the dead_time side latches read the off state. A 0.42/20 um PMOS with its gate at vdd lifts hold, a 2/1 um NMOS with its gate at vdd pulls it down once vdd passes about 1 V, and two 8 x 8 um MIMs from hold to vdrv (CHh, CHl) lift hold during a fast vdrv ramp, before the PMOS can. The MIMs must keep hold near 0.85 vdrv against the drawn node's wiring (23 fF to vss), because the true rails must fall before vdrv reaches about 0.95 V, where the gate buffers begin to work. A single 6 x 6 um MIM lifted hold to only 0.69 vdrv on the extracted netlist and let both switches conduct at fast_hot, as the failure note "vdd-absent hold loaded by its drawn wiring" describes. Devices of the same size as MHh, with their gates at vss, load the complement rails, so the four rails carry the same load.

You can check the hold with benches/blocks/level_shifter_hold_tb.sp, which ramps vdd up and down at 1 V/us with run low (`signoff sim benches/blocks.toml hold --corner typical --samples 0`). The figures below come from that bench on the schematic with the two 8 x 8 um MIMs, one run per corner of benches/blocks.toml.

| Corner | hold lets go (vdrv/2) | hold under 0.3 V | hold returns on a vdd fall | vdrv current, vdd up | vdrv current, vdd at 0 V |
|---|---|---|---|---|---|
| typical | 1.02 V | 1.08 V | 0.34 V | 0.07 uA | 0.04 nA |
| slow_cold | 1.12 V | 1.17 V | 0.24 V | 0.01 uA | 0.02 nA |
| slow_hot | 0.98 V | 1.05 V | 0.01 V | 0.03 uA | 0.9 nA |
| fast_cold | 1.04 V | 1.09 V | 0.60 V | 0.20 uA | 0.03 nA |
| fast_hot | 0.91 V | 0.97 V | 0.35 V | 0.22 uA | 2.8 nA |

The currents are those of the whole shifter with run low. While vdd passes the trip, the hold PMOS alone carries at most 1.6 uA (ff, 3.6 V, -40 C, measured with a meter in its source in a copy of the netlist). On a vdd fall of 1 V/us, hold returns late, at vdd 0.60 V at fast_cold and only near 0 V at slow_hot, because the weak PMOS must charge both MIMs. The latch keeps its state until then, so drop en before vdd when you power down. The power-down bench at 105 C gives 0.94 uA for the whole macro at fast_hot (schematic).

## Results

The delay runs from pwm at vdd/2 to the falling rail at vdrv/2, taking the later of the two channels. The budget is 0.35 ns at typical and 0.9 ns at the worst corner. The extracted figures come from `signoff run signoff/core.toml` (benches/shifter.sp, pwm through 500 ohm, 50 fF on each rail), the schematic ones from `signoff sim` with `--schematic` on the same bench. The crossing is slow_cold with vin 3.6 V (`--at vin=3.6`).

| Corner | Rising request, schematic | Falling request, schematic | Rising request, extracted | Falling request, extracted |
|---|---|---|---|---|
| typical | 0.266 ns | 0.268 ns | 0.324 ns | 0.316 ns |
| slow_cold | 0.374 ns | 0.388 ns | 0.456 ns | 0.462 ns |
| slow_hot | 0.387 ns | 0.383 ns | 0.467 ns | 0.446 ns |
| fast_cold | 0.184 ns | 0.195 ns | 0.227 ns | 0.232 ns |
| fast_hot | 0.229 ns | 0.228 ns | 0.280 ns | 0.268 ns |
| ss, -40 C, 1.62 V, vdrv 3.6 V | 0.411 ns | 0.426 ns | 0.495 ns | 0.505 ns |

The latch flips on both edges at every corner and at the crossing. At the crossing the duty bench (schematic, 50% duty) gives a delay of 1.42 ns rising and 1.61 ns falling.

The powerup bench (benches/powerup.sp) ramps vin and vdrv from 0 to 3.6 V in 1 us with vdd at 0 V, then ramps vdd to its corner value with en and run low. The shifter latches and the dead_time side latches start in each of four states (state 3 both on, 2 the high side alone, 1 the low side alone, 0 neither). Over the five corners and four states, with the extracted shifter and the other blocks as schematics (`signoff sim signoff/samdriv.toml powerup --samples 0 --at state=0,1,2,3`):

| Figure | Limit | Worst | Where |
|---|---|---|---|
| gh_margin_v, vin - gh once vdrv has passed 3.0 V | 0.5 V | 82 uV | slow_hot, state 1 |
| gl_margin_v, gl once vdrv has passed 3.0 V | 0.5 V | 17 uV | fast_hot, state 2 |
| coil_ma, largest coil current | 10 mA | 1.07 mA | fast_cold, state 2 |
| hold_error_v, rails and side latches from the off state before vdd rises | 0.5 V | 3.7 uV | fast_hot, state 3 |

One powerup run takes about 3.7 s on one thread with its 1 ns step, and one shifter run on the extracted netlist about 11 s.

## Layout

layout/core.tcl draws level_shifter in Magic from the kit's device generators, and `make layout` writes build/layout/level_shifter.gds. The two channels are mirror images about a vertical axis. Each channel has a row of latch PMOS, a row of cascodes with the hold device and its load device at the two ends, and a row of thin input devices. The cascodes and the input devices of a channel are split into four 10 um units each and interdigitated (A B B A A B B A). Every device row ends in a dummy at both sides and sits in its own guard ring. The input logic and the detector rows lie below the channels, centred on the axis, with the high-side gates on the left and the low-side gates on the right, and the six MIMs sit in one row at the bottom, the two hold MIMs at its ends. Nets run on metal2 tracks beside each row and join on metal3 spines next to the axis, high-side nets on the left and low-side nets on the right. Every port is labelled on its metal3 spine in the top cell.

`signoff run signoff/core.toml` passes DRC (KLayout and Magic), LVS and extraction (capacitance only), and the four delay rows at the five corners. The shifter is 14,252 um2 and carries 676 fF of wiring, 23 fF of it from hold to vss. Every macro bench in samdriv.toml simulates this extraction. dead_time is drawn by the same script, as described in "Drawn core".

## What is not covered

- The MIM row has no dummy capacitors at its ends.
- Mismatch was not simulated on the shifter's own bench.
- The duty rows were run only at the points in the failure note on the falling request, and not with the pulse-width correction of the dead-time generator.
