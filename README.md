# Samdriv

Samdriv is the gate driver and power stage of a 50 MHz integrated buck converter in SKY130.
It takes a 1.8 V PWM signal and switches a 3.0 to 3.6 V supply onto a square spiral coil in the package substrate, through a 10 mm PMOS and a 3.1 mm NMOS array on g5v0d10v5 devices.
Every timing edge crosses the level shifter as a pull-down, each edge of sw follows the turn-off of the conducting switch, and the low side's turn-off path leads the high side's, so that the duty error reduces to the skew between the two turn-off paths.
A SystemVerilog sequencer holds both switches off for six clocks after enable while the bias starts.

## Block diagram

```
            vdd domain         vdrv domain                                     vin
                                                                                |
 pwm ──►┌───────────────┐ hs_p ┌───────────┐ hs_on ┌───────────┐ gh ┌──────────┐|
        │ level_shifter │ hs_n │           ├──────►│ buffer_hs ├───►│ switch_hs├┘
 run ──►│  (two latched │─────►│ dead_time │       └───────────┘    └────┬─────┘
   ▲    │   channels)   │ ls_p │ (delay +  │ ls_on ┌───────────┐ gl ┌────┴─────┐
   │    └───────────────┘ ls_n │ interlock)├──────►│ buffer_ls ├───►│ switch_ls├── sw ──► coil
   │                      ────►│           │       └───────────┘    └────┬─────┘
┌──┴────────┐                  └─────▲─────┘                             │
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

Every figure below comes from the schematic (no layout is drawn yet), from one run of `signoff run signoff/samdriv.toml` over the five corners of the locked limits (typical, slow_cold, slow_hot, fast_cold, fast_hot) at 10%, 50% and 90% duty where the row asks for it. The worst value over the corners and duties is given with the place where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Duty error, typical | at most 3% | 1.46% | typical, 50% | met |
| Duty error, every corner | at most 3% | 2.37% | slow_hot, 90% | met |
| Duty error, 10 mismatch samples | at most 3% | 1.50% | typical, 50% | met |
| Delay, rising edge | at most 5 ns (stretch 3 ns) | 2.73 ns | slow_hot, 10% | met |
| Delay, falling edge | at most 5 ns (stretch 3 ns) | 2.58 ns | slow_hot, 90% | met |
| Dead time, rising | 0.2 to 1.5 ns | 0.225 to 0.531 ns | fast_hot, 90% (least) | met |
| Dead time, falling | 0.2 to 1.5 ns | 0.291 to 0.595 ns | fast_cold, 50% (least) | met |
| Dead time, 10 mismatch samples | 0.2 to 1.5 ns | 0.323 rising, 0.399 falling | typical, 50% | met |
| Dead time rising, 10 mismatch samples, fast corners | 0.2 to 1.5 ns | 0.223 ns | fast_hot, 90% | met |
| Gate-drive current, 50% duty | at most 14 mA | 4.52 mA | typical | met |
| Power-down current, 105 C | at most 20 uA | 1.66 uA | fast_hot | met |
| Wake-up, en to first sw edge | at most 200 ns | 152 ns | slow_hot | met |
| Bias start-up | at most 120 ns | 98 ns | slow_hot | met |
| Lone 1 ns pulse at sw (stretch) | at least 0.5 ns | 0.82 ns | slow_cold | met |
| Coil peak, duty bench | under 1 A | 0.77 A | fast_cold, 50% | met |
| Coil peak, wake bench | under 1 A | 0.51 A | fast_cold | met |
| sw crossings of 50% per period | exactly 2 | 4 | slow_cold, 10% | missed, pending |
| Duty bench start, valley change to clock 30 | at most 5 mA | 4.6 mA | typical, 10% | met |
| Duty bench start, duty change to clock 30 | at most 0.2% | 0.14% | typical, 10% | met |
| Nonlinearity, model agreement, sequencer rows | | | | not built, pending |

The on-resistance of the switch arrays at typical (vgs 3.3 V, 25 C) is 0.69 ohm for switch_hs and 0.70 ohm for switch_ls, from benches/blocks/switch_tb.sp.

One duty run (typical, 50% duty, thirteen clocks) takes about 22 s on one thread and one wake run (typical, 320 ns) about 96 s, measured by rerunning the decks of that signoff run with ngspice alone.

## Getting started

You need the SKY130 PDK under PDK_ROOT (default /opt/pdk), xschem, ngspice, Yosys, tclsh and `signoff`, the project's sign-off command. On a fresh machine:

```
make          # netlist every view, write the coil model and the sequencer, simulate the macro at typical
make test     # build everything, run the project's tests, signoff run on each configuration, print signoff/pending
```

`make steady` runs the duty bench on to thirty clocks at typical and slow_hot, and `make clean` removes build/.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending, which `make test` prints.
.ci/run installs what the build uses and calls `make test`.

## Benches

| Bench | Deck | What it shows |
|---|---|---|
| duty | benches/duty.sp | duty error, delays, dead times, drive current, valley, crossings, coil peak over clocks 11 and 12 |
| steady | benches/steady.sp | the duty bench run to thirty clocks, clocks 11 and 12 against 28 and 29 |
| wake | benches/wake.sp | en to first sw edge, bias settling and coil peak, with the sequencer at transistor level |
| powerdown | benches/powerdown.sp | supply current with en low at 105 C, output at 0 V and at vin |
| pulse | benches/pulse.sp | width at sw of a lone 1 ns pwm pulse |

benches/measure.inc holds the duty measurements, and tests/measure.test runs them on the synthetic waveforms in tests/cases/. benches/blocks/ has one bench for each block, run by hand at a corner. The design notes are in doc/: design_review.rst keeps the review findings and what covers them, failures/ has a note for each design failure, and attempts/ records the attempts on a row that is still missed.
