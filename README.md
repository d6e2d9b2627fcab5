# Samdriv

Samdriv is the gate driver and power stage of a 50 MHz integrated buck converter in SKY130.
It takes a 1.8 V PWM signal and switches a 3.0 to 3.6 V supply onto a square spiral coil in the package substrate, through a 10 mm PMOS and a 3.1 mm NMOS array on g5v0d10v5 devices.
Every timing edge crosses the level shifter as a pull-down, and each edge of sw follows the turn-off of the conducting switch, so the duty error reduces to the skew between the two turn-off paths.
At low duty the coil current is too weak to swing sw before the high side turns on, so dead_time measures how late each rising edge of sw is and stretches the same sw pulse by a share of that lateness (see "Pulse-width correction in dead_time").
A SystemVerilog sequencer holds both switches off for six clocks after enable while the bias starts, and a vdd-absent hold in the level shifter keeps both switches off while vdd is missing, so the supplies may come up in any order.
A real-number SystemVerilog model of the delays, dead times and averaged output takes its parameters from short block simulations at each corner and carries the averaged output against duty.

The user's guide, with every characteristic, each switch's on-resistance, the area, the coil model, the efficiency and the application notes, is the datasheet (doc/datasheet.md).

## Block diagram

```
            vdd domain         vdrv domain                                     vin
                                                                                |
 pwm ──►┌───────────────┐ hs_p ┌───────────┐ hs_on ┌───────────┐ gh ┌──────────┐|
        │ level_shifter │ hs_n │           ├──────►│ buffer_hs ├───►│ switch_hs├┘
 run ──►│  (two latched │─────►│ dead_time │       └───────────┘    └────┬─────┘
   ▲    │   channels)   │ ls_p │ (delay,   │ ls_on ┌───────────┐ gl ┌────┴─────┐
   │    └───────────────┘ ls_n │ interlock,├──────►│ buffer_ls ├───►│ switch_ls├── sw ──► coil
   │                      ────►│           │       └───────────┘    └────┬─────┘
┌──┴────────┐                  │correction)│◄── sw, gl, gh (sensed)      │
│           │                  └─────▲─────┘                             │
│ sequencer │◄── clk                 │ vbp                             pgnd
└──▲────────┘               ┌────────┴───┐
   en ─────────────────────►│    bias    │
                            └────────────┘
```

| Port | Direction | Domain | Function |
|---|---|---|---|
| pwm | input | vdd | PWM, 50 MHz, 10% to 90% duty, high turns the high side on |
| clk | input | vdd | 50 MHz sequencer clock |
| en | input | vdd | enable, low is power-down |
| sw | output | vin | switching node, to the coil |
| vin | supply | 3.0 to 3.6 V | high-side switch source |
| pgnd | ground | 0 V | low-side switch source |
| vdrv | supply | 3.0 to 3.6 V | level-shifter latches, dead time, bias, buffers |
| vdd | supply | 1.62 to 1.98 V | sequencer and input stage |
| vss | ground | 0 V | logic, drive and substrate ground |

The leaf blocks are xschem schematics in xschem/. dead_time, buffer_hs and buffer_ls are typed out by the Python scripts beside them (dead_time.py, buffer.py), which carry the sizes and the reasons for them; the other four are hand-drawn. spice/samdriv_analog.spice and spice/samdriv.spice connect the leaves with estimated wire loads. The coil model comes from coil/spiral.tcl (2 turns, 2.0 mm outer, 100 um wide, 50 um spacing, 20 um copper: 14.8 nH, 0.29 ohm and Q 15.9 at 50 MHz).

## Results

The figures below come from one run of `signoff run signoff/samdriv.toml` over the five corners of the locked limits (typical, slow_cold, slow_hot, fast_cold, fast_hot), at 10%, 50% and 90% duty where a row asks for it; `make test` runs the same.
The level shifter and the dead-time generator are simulated from their extracted layouts (capacitance only), and the bias, the buffers, the switches and the sequencer from their schematics, so every transistor figure here is of the extracted core; the rows marked model, RTL or OpenROAD come from the real-number model, the sequencer's Icarus tests and its routed layout, and the on-resistance from the switches' schematics.
The worst value over the corners, duties and samples is given with the place where it occurred.
They are the figures of `.ci/run` on a clean clone, where `signoff run signoff/samdriv.toml` ended SIGNOFF OPEN: every miss below is in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Duty error, typical | at most 3% | 0.63% | typical, 90% | met |
| Duty error, every corner | at most 3% | 3.72% | slow_hot, 10% | missed, pending |
| Duty error, 10 mismatch samples | at most 3% | 0.78% | typical, 50% | met |
| Delay, rising edge | at most 5 ns (stretch 3 ns) | 3.48 ns | slow_hot, 90% | met, stretch missed |
| Delay, falling edge | at most 5 ns (stretch 3 ns) | 4.13 ns | slow_hot, 10% | met, stretch missed |
| Dead time, rising | 0.2 to 1.5 ns | 0.300 to 0.804 ns | fast_hot, 90% (least) | met |
| Dead time, falling | 0.2 to 1.5 ns | 0.409 to 1.061 ns | fast_hot, 10% (least) | met |
| Dead time, 10 mismatch samples | 0.2 to 1.5 ns | 0.549 rising, 0.740 falling | typical, 50% | met |
| Dead time rising, 10 mismatch samples at fast_hot, 90% | 0.2 to 1.5 ns | 0.2985 ns | fast_hot, 90% | met |
| Gate-drive current, 50% duty | at most 14 mA | 6.33 mA | typical | met |
| Power-down current, en low, pwm and clk held low, 105 C | at most 20 uA | 0.96 uA | fast_hot | met |
| Wake-up, en to the first sw pulse that follows pwm | at most 200 ns | 153 ns | slow_hot | met |
| Wake-up into an output charged to the 50% level, 10% and 50% duty | at most 200 ns | 162 ns | slow_hot, 50% | met |
| High-side on-time after that wake-up, 10% duty | at most 7 ns | 2.12 ns | slow_hot | met |
| High-side on-time after that wake-up, 50% duty | at most 15 ns | 9.77 ns | fast_cold | met |
| Bias start-up | at most 120 ns | 38.8 ns | slow_cold | met |
| Lone 1 ns pulse at sw (stretch) | at least 0.5 ns | 1.37 ns | fast_cold | met |
| Coil peak, duty bench | under 1 A | 0.71 A | fast_cold, 50% | met |
| Coil peak, wake bench | under 1 A | 0.46 A | fast_cold | met |
| sw crossings of 50% per period | exactly 2 | 4 | slow_cold, 10% | missed, pending |
| Duty bench start, valley change to clock 39 | at most 5 mA | 0.60 mA | slow_hot, 10% | met |
| Duty bench start, duty change to clock 39 | at most 0.2% | 0.111% | slow_hot, 20% | met |
| Power-up, gh from vin and gl, vdd absent | at most 0.5 V | 83 uV and 16 uV | slow_hot, fast_hot | met |
| Power-up, coil current | at most 10 mA | 1.81 mA | fast_cold | met |
| Power-up, rails and side latches from off | at most 0.5 V | 7.9 uV | fast_hot | met |
| Disable inside the hold, en to high side off | at most 5 ns | 3.64 ns | slow_hot | met |
| Disable inside the hold, coil peak | under 1 A | 0.61 A | fast_hot | met |
| Averaged output nonlinearity (model) | at most 1% of vin | 5.38% | slow_hot | missed, pending |
| Model against transistors, 50% duty | at most 2% of vin | 0.057% | typical | met |
| Switch on-resistance, high and low side (schematic) | at most 0.7 ohm | 0.689 and 0.697 ohm | typical | met |
| Sequencer testbench, failed checks (Icarus, RTL) | 0 | 0 of 1277 | | met |
| Sequencer reset test, unknown outputs (Icarus, RTL) | 0 | 0 of 111 samples | | met |
| Sequencer setup and hold slack (OpenROAD, 5% derate) | at least 0 | 14.40 and 0.267 ns | slow, fast | met |
| Sequencer routing violations | 0 | 0 | | met |

Of the four planted faults, the bias start-up left ungated fails power_down, the sequencer releasing on the sixth edge fails sequencer_bench, and a MIM of the drawn core left open fails LVS in signoff/core.toml. The dead-time capacitor typed four times too large moves the model's rising dead time from 0.57 to 0.65 ns at typical, but the nonlinearity row already fails without it, so it cannot be caught and stands in signoff/pending.

At slow_hot and 10% duty the high side's request goes off before the high side conducts, so the correction's hold waits for gh, and the sw pulse is set by the high side's turn-on and the release chain rather than by pwm; the duty error there is +3.72%. Before dead_time sensed gh, the release followed a swing of sw from the coil's reversal that passes the sw trip before the high side turns on, the averaged sw then rose with the coil current, and the coil and the 100 nF output rang at their resonance without decay (doc/failures/dead_time-low-duty-output-ringing.md). On the schematic before the gh sense, slow_hot and 10% gave -1.04% and two crossings.

The nonlinearity row is judged on the real-number model (doc/model.md), which the model bench runs from 10% to 90% duty in 1% steps with parameters from benches/model_edges.sp at each corner. It gives 0.84% of vin at typical, 1.43% at slow_cold, 5.38% at slow_hot, 0.72% at fast_cold and 1.71% at fast_hot, so the row misses at three corners. The transistors' own averages are recorded in "Averaged output against duty" (doc/linearity.md, `make linearity`): 1.23%, 1.97%, 4.09%, 1.22% and 1.92% on the extracted core of the design before the sw sense's preset and restore (see "Pulse-width correction in dead_time"), which `make linearity` has not been rerun on. `make model-check` set the model of that design beside that record; the model meets the transistors' 10% and 90% points within 0.84% of vin at every corner, and from 30% to 80% agrees within 0.41%. Both are flat at the low end at slow_hot, where the sw pulse is set by the high side's turn-on and the correction's hold rather than by pwm; at typical and slow_cold the transistors stay flat to 12% while the model leaves the hold at 11%. On the schematic of the design before its resizing for the drawn core the transistors gave 0.33 to 0.51% at four corners and 2.35% at slow_hot. Five recorded attempts (doc/attempts/nonlinearity-*.md) have not closed the row.

The drawn core (`signoff run signoff/core.toml`) ends SIGNOFF PASS: DRC and LVS pass for both cells, its extraction runs, the level shifter's four delay rows and the dead-time generator's four turn-off and two turn-on rows are met at every corner on the extracted netlists, and the planted fault (a MIM of dead_time left open) is caught by LVS (see "Drawn core").

signoff/pending lists every item that is still open, each with its best figure and its reason.

sw swings below pgnd and above vin in the dead times, through the switches' body diodes. On the extracted core of the design before the sw sense's preset and restore (benches/waves.sp at the five corners and 10%, 50% and 90% duty, not rerun since) it reaches -1.09 to -1.81 V in the falling dead time, and at 50% and 90% duty it overshoots vin by 1.22 to 1.83 V in the rising one; at 10% the node reaches only 2.1 to 2.9 V before the high side turns on.

The on-resistance of the switch arrays at typical (gate at 0 V or vdrv, 100 mA, 25 C) is 0.689 ohm for switch_hs and 0.697 ohm for switch_ls on the schematic (benches/ron.sp); the datasheet gives every corner.

### Run time

The whole of `.ci/run` (build, tests, both sign-off runs) took 34 minutes 45 seconds on 8 cores, on a clean clone with an empty HOME, and 254.5 CPU-minutes (253.1 user, 1.4 sys). Both are over the aims of 30 minutes and 200 CPU-minutes; the ten wake_charged runs added about 27 CPU-minutes to a run that was already above 200 (the last run before them, 28 minutes 59 seconds, recorded no CPU time). `make signoff` runs both configurations at once: `signoff run signoff/samdriv.toml` with eight runs at a time, whose spec simulations took 31.3 minutes and its three planted faults 3.2 minutes after them, and `signoff run signoff/core.toml` with two, whose spec simulations took 9.4 minutes beside it; the build and the project's tests take about a minute. The macro's runs start in the order of its rows, with the longest project rows first, so the run ends on the short powerup runs.

Median run times in that run, with the cores shared as above (from each run's deck to its log): a duty run (13 clocks) 157 s, a steady run (40 clocks) 396 s, a wake run 194 s, a wake_charged run 162 s, a disable run (four transients) 381 s, a pulse run 85 s, a powerup run 28 s, a powerdown run 13 s, a model run 63 s, the agreement run 216 s and the OpenROAD flow 60 s; the sequencer's Icarus tests take under a second. The 35 duty runs (15 corner and duty points and 20 mismatch samples) take 93 of the macro's 248 simulation CPU-minutes. Each bench's time-out in the configurations is at least two and a half times its longest run in an earlier run (doc/failures/signoff-bench-time-outs.md); the longest wake_charged run took 181 s against its 18 minutes.

The rising dead time's mismatch row at the fast corners runs 10 samples at fast_hot and 90% duty. An earlier clean-clone `signoff run signoff/samdriv.toml` on the extracted core, with 10 samples at each fast corner and at 50% and 90%, gave 0.299 to 0.304 ns there, 0.414 ns or more at the other three points, and a spread of at most 0.015 ns at each, so the row runs where the dead time is shortest.

## Getting started

You need the SKY130 PDK under PDK_ROOT (default /opt/pdk), xschem, ngspice, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), tclsh and `signoff`, the project's sign-off command. On a fresh machine:

```
make          # netlist every view, write the coil model, the sequencer and the core layout, simulate the macro at typical
make test     # build everything, run the project's tests, signoff run on each configuration, print signoff/pending
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending, which `make test` prints.
.ci/run installs what the build uses and calls `make test`.

Longer runs are make targets whose results are kept in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make steady` | the steady bench at 10%, 20%, 50% and 90% duty, typical and slow_hot | the steady rows |
| `make linearity` | steady averages of sw at 11 duties and five corners, 45 minutes on the extracted core | doc/linearity.md |
| `make crossings` | every block bench and the duty bench at the crossings of the ranges, on the schematic, about 3 minutes | doc/crossings.md |
| `make model-check` | the model bench at the five corners, set beside the transistors' record; fails where the model misses the 10% or 90% point by more than 1% of vin | doc/linearity.md, "Model against the transistors" |
| `make ron` | each switch's on-resistance at the five corners | doc/datasheet.md |
| `make efficiency` | the power stage's efficiency and losses at 100 mA and 10%, 50% and 90% duty, typical | doc/datasheet.md |
| `make plots` | the waveform runs at typical, then the datasheet's plots (matplotlib in a virtual environment under build/) | doc/plot_*.png |
| `make plot` | the picture of the drawn core from its GDS | doc/core.png |

`make clean` removes build/.

## Benches

| Bench | Deck | What it shows |
|---|---|---|
| duty | benches/duty.sp | duty error (magnitude and sign), delays, dead times, drive current, valley, crossings and coil peak over clocks 11 and 12, from a start that is steady at every duty |
| steady | benches/steady.sp | the duty bench run to 40 clocks, clocks 11 and 12 against 38 and 39 |
| wake | benches/wake.sp | en to the first sw pulse that follows pwm, the high side's longest on-time, bias settling and coil peak, with the sequencer at transistor level |
| wake_charged | benches/wake_charged.sp | the wake bench into an output charged to the duty bench's 50% level, with pwm rising at the clk edge that releases run |
| sense_start | benches/sense_start.sp | the duty bench from an operating point with the sw sense missed and the correction's hold closed, run by hand |
| powerdown | benches/powerdown.sp | supply current with en low at 105 C, output at 0 V, at vin and at the sw sense trip |
| powerup | benches/powerup.sp | vin and vdrv ramped with vdd at 0 V, the latches started in each of their four states, then vdd ramped with en low |
| disable | benches/disable.sp | en falling inside the correction's hold at 10% duty, to the high side off |
| pulse | benches/pulse.sp | width at sw of a lone 1 ns pwm pulse |
| linearity | benches/linearity.sp | the averaged sw of the last four of 40 clocks, for `make linearity` |
| model | `tclsh benches/model.tcl nonlinearity` | the model's parameters from benches/model_edges.sp, its averaged sw from 10% to 90% in 1% steps, and the endpoint nonlinearity |
| agreement | `tclsh benches/model.tcl agreement` | the model and the transistors (benches/linearity.sp to 16 clocks) at 50% duty, typical |
| ron | benches/ron.sp | each switch's on-resistance at 100 mA, gate driven as its buffer drives it |
| efficiency | benches/efficiency.sp | power from each supply, delivered power and the loss split, for `make efficiency` |
| waves, wake_waves | benches/waves.sp, benches/wake_waves.sp | the duty and wake benches writing their waveforms, for `make plots` |
| sequencer | `tclsh tests/sequencer.tcl` | the sequencer's self-checking testbench around the model and its reset test, in Icarus |
| flow | `tclsh flow/sequencer.tcl` | the sequencer through the stock OpenROAD flow on sky130hd at 20 ns, slow and fast corners, 5% derate |
| shifter | benches/shifter.sp | the level shifter's delay per edge, for signoff/core.toml |
| dead_time | benches/dead_time.sp | the dead-time generator's turn-off and turn-on edges in the macro, for signoff/core.toml |

benches/measure.inc holds the duty measurements, and tests/measure.test runs them on the synthetic waveforms in tests/cases/. benches/linearity.tcl computes the endpoint and best-fit nonlinearity, tested by tests/linearity.test. benches/wake.tcl reads the wake benches' waveforms for the first sw pulse whose edges both follow pwm's within 5 ns and for the high side's on-times, tested by tests/wake.test. benches/model.tcl derives the model's parameters, runs the model and computes the agreement, tested by tests/model.test; flow/reports.tcl reads the flow's slack and routing reports, tested by flow/reports.test. benches/blocks/ has a bench for each block, which benches/blocks.toml runs at any corner or crossing, for example `signoff sim benches/blocks.toml bias --corner slow_hot --samples 0`.

## Drawn core

The level shifter and the dead-time generator are drawn by one Magic Tcl script, layout/core.tcl, which `make` runs. signoff/core.toml judges their DRC, LVS and extraction and holds their own delay rows. Every macro bench in signoff/samdriv.toml simulates both cells from their extracted netlists (capacitance only), and the bias, the buffers, the switches and the sequencer from their schematics.

| Cell | Size | Area | Devices (LVS) | Wiring (extracted) |
|---|---|---|---|---|
| level_shifter | 98.8 x 144.3 um | 14,252 um2 | 44 | 676 fF |
| dead_time | 203.1 x 338.5 um | 68,742 um2 | 193 | 3.06 pF |

Sizes come from the GDS that `make layout` writes; the device counts (after LVS merges parallel devices and drops dummies) and the wiring come from `signoff run signoff/core.toml`.

![Drawn core](doc/core.png)

## Design notes

The design notes are in doc/: datasheet.md is the user's guide, model.md describes the real-number model, correction.md the pulse-width correction, level_shifter.md the level shifter and its vdd-absent hold, core.md the drawn core, linearity.md and crossings.md the long runs, and design_review.rst the review findings and what covers them. failures/ has a note for each design failure, and attempts/ records the attempts on a row that is still missed.
