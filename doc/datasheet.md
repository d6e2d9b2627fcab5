# Samdriv datasheet

Samdriv is the gate driver and power stage of a 50 MHz integrated buck converter in SKY130.
You drive it with a 1.8 V PWM signal, and it switches a 3.0 to 3.6 V supply onto a square spiral coil in the package substrate through a 10 mm PMOS array and a 3.1 mm NMOS array on g5v0d10v5 devices.
The coil and an output capacitor of 100 nF, which you provide, complete the converter.
Nothing in the macro is trimmed.

At 10%, 50% and 90% duty, the duties that the sign-off runs, the duty cycle at the switching node follows pwm within 0.63% at typical and within 1.6% at every corner but one (slow_hot at 10% duty, where it is 3.72% long).
At slow_hot the sw pulse from 10% to about 13% duty is set by the correction's hold rather than by pwm (see "Low duty"), so in that range it does not follow pwm's width.
The dead time of each edge is 0.30 to 1.06 ns and the propagation delay 1.75 to 4.13 ns over the corners.
At low duty the coil current is too weak to swing sw before the high side turns on, so the dead-time generator measures how late each rising edge of sw is and stretches the same sw pulse by a share of that lateness.
A wake-up sequencer holds both switches off for six clocks after en rises while the bias starts, and a vdd-absent hold in the level shifter keeps both switches off while vdd is missing.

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

The level shifter carries each edge into the vdrv domain as a pull-down, dead_time adds the dead time, holds each switch off until the other is off and applies the pulse-width correction, and the two tapered buffers drive the switch gates.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| pwm | input | vdd | PWM, 50 MHz, 10% to 90% duty, high turns the high side on |
| clk | input | vdd | 50 MHz sequencer clock, pwm is synchronous to it |
| en | input | vdd | enable, asynchronous, low is power-down |
| sw | output | vin | switching node, to the coil |
| vin | supply | 3.0 to 3.6 V | high-side switch source |
| pgnd | ground | 0 V | low-side switch source |
| vdrv | supply | 3.0 to 3.6 V | level-shifter latches, dead time, bias, buffers |
| vdd | supply | 1.62 to 1.98 V | sequencer and input stage |
| vss | ground | 0 V | logic, drive and substrate ground, and the low-side switch's body |

vin and vdrv must be one supply, joined outside the macro.
The testbenches meter them apart, so the tables below give their currents apart.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vin = vdrv | 3.0 | 3.3 | 3.6 | V |
| vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 105 | C |
| pwm and clk frequency | | 50 | | MHz |
| pwm duty | 10 | | 90 | % |
| Load current | | 100 | | mA |
| Output capacitor | | 100 | | nF |

The testbenches drive pwm and clk through 500 ohm and en through 1 kohm, with 100 ps edges.
The figures in this datasheet were simulated at the five corners below, which combine the extremes of these ranges, or at typical alone where a table says so.

| Corner | Process | vdd | vin | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| typical | tt | 1.8 V | 3.3 V | 25 C | typical |
| slow_cold | ss | 1.62 V | 3.0 V | -40 C | high |
| slow_hot | ss | 1.62 V | 3.0 V | 105 C | high |
| fast_cold | ff | 1.98 V | 3.6 V | -40 C | low |
| fast_hot | ff | 1.98 V | 3.6 V | 105 C | low |

## Electrical characteristics

Each row below is a row of the sign-off.
Min and Max are taken over the corners and duties that the row names, and Typ is the typical corner at 50% duty, or at the row's own duty.
For the steady and power-up rows, Typ is the largest value at typical over the row's duties or start states.
"Extracted core" means that level_shifter and dead_time were simulated from their extracted layouts (capacitance only) and the bias, the buffers, the switches and the sequencer from their schematics, so every such figure includes the drawn core's wiring.
The duty bench loads sw with the coil model into 100 nF and a 100 mA sink, starts in steady state and measures clocks 11 and 12.

| Row | Parameter | Min | Typ | Max | Limit | Unit | From | Run |
|---|---|---|---|---|---|---|---|---|
| duty_error_typical | Duty error magnitude, pwm to sw, 10%, 50% and 90% duty, typical | 0.30 | 0.54 | 0.63 | at most 3 | % | extracted core | S |
| duty_error | Duty error magnitude, every corner, 10%, 50% and 90% duty | 0.09 | 0.54 | 3.72 | at most 3 | % | extracted core | S |
| duty_error_mismatch | Duty error magnitude, 10 mismatch samples, typical, 50% | 0.42 | | 0.78 | at most 3 | % | extracted core | S |
| delay_rise | Propagation delay, pwm rising to sw rising | 1.75 | 2.29 | 3.48 | at most 5 | ns | extracted core | S |
| delay_fall | Propagation delay, pwm falling to sw falling | 1.92 | 2.39 | 4.13 | at most 5 | ns | extracted core | S |
| delay_rise_stretch | Propagation delay, rising, stretch goal | 1.75 | 2.29 | 3.48 | at most 3 | ns | extracted core | S |
| delay_fall_stretch | Propagation delay, falling, stretch goal | 1.92 | 2.39 | 4.13 | at most 3 | ns | extracted core | S |
| dead_time_rise | Dead time before sw rises, gl at 1.0 V to gh at vin - 1.0 V | 0.30 | 0.56 | 0.80 | 0.2 to 1.5 | ns | extracted core | S |
| dead_time_fall | Dead time before sw falls, gh at vin - 1.0 V to gl at 1.0 V | 0.41 | 0.76 | 1.06 | 0.2 to 1.5 | ns | extracted core | S |
| dead_time_rise_mismatch | Rising dead time, 10 mismatch samples, typical, 50% | 0.549 | | 0.574 | 0.2 to 1.5 | ns | extracted core | S |
| dead_time_fall_mismatch | Falling dead time, 10 mismatch samples, typical, 50% | 0.740 | | 0.772 | 0.2 to 1.5 | ns | extracted core | S |
| drive_current | Gate-drive supply current, vdrv and vdd, 50% duty, typical | | 6.33 | | at most 14 | mA | extracted core | S |
| power_down | Power-down current, all supplies, en low, pwm and clk held low, 105 C, at the typical, slow_hot and fast_hot corners | 0.12 | 0.28 | 0.96 | at most 20 | uA | extracted core | S |
| wake_up | en rising to the first sw pulse that follows pwm, 10% duty, discharged output | 151 | 152 | 153 | at most 200 | ns | extracted core | S |
| wake_charged | en rising to the first sw pulse that follows pwm, output charged to the 50% level, pwm rising with the releasing clk edge, 10% and 50% duty | 141.8 | 142.7 | 162.2 | at most 200 | ns | extracted core | S |
| wake_charged_on_10 | Longest high-side on-time after run rises in that wake-up, 10% duty | 1.57 | 1.57 | 2.12 | at most 7 | ns | extracted core | S |
| wake_charged_on_50 | Longest high-side on-time after run rises in that wake-up, 50% duty | 9.10 | 9.56 | 9.77 | at most 15 | ns | extracted core | S |
| bias_start | en rising to settled bias | 28.7 | 37.4 | 38.8 | at most 120 | ns | extracted core | S |
| short_pulse | Width at sw of a lone 1 ns pwm pulse, stretch goal | 1.37 | 1.75 | 2.33 | at least 0.5 | ns | extracted core | S |
| nonlinearity | Averaged output nonlinearity, 10% to 90% duty, share of vin | 0.72 | 0.84 | 5.38 | at most 1 | % | model | S |
| model_agreement | Model against transistors, averaged output at 50% duty, share of vin, typical | | 0.057 | | at most 2 | % | model and extracted core | S |
| sequencer_bench | Sequencer self-checking bench, failed checks of 1277 | | 0 | | 0 | | RTL in Icarus, with the model | Q |
| sequencer_reset | Sequencer reset test, unknown outputs in 111 samples | | 0 | | 0 | | RTL in Icarus | Q |
| sequencer_setup | Sequencer setup slack, slow and fast corners, 5% derate | 14.40 | | 15.46 | at least 0 | ns | routed layout, OpenSTA | F |
| sequencer_hold | Sequencer hold slack, slow and fast corners, 5% derate | 0.267 | | 0.850 | at least 0 | ns | routed layout, OpenSTA | F |
| sequencer_routing | Sequencer routing violations | | 0 | | 0 | | routed layout | F |
| ron_hs | High-side switch on-resistance, gh at 0 V, 100 mA, typical | | 0.689 | | at most 0.7 | ohm | schematic | R |
| ron_ls | Low-side switch on-resistance, gl at vdrv, 100 mA, typical | | 0.697 | | at most 0.7 | ohm | schematic | R |
| steady_valley | Coil valley, clocks 11 and 12 against 38 and 39, 10% to 90%, typical and slow_hot | | 0.17 | 0.60 | at most 5 | mA | extracted core | S |
| steady_duty | sw duty, clocks 11 and 12 against 38 and 39, 10% to 90%, typical and slow_hot | | 0.036 | 0.111 | at most 0.2 | % | extracted core | S |
| disable_off | en falling inside the correction's hold at 10% duty, to gh within 0.5 V of vin | 1.59 | 2.21 | 3.64 | at most 5 | ns | extracted core | S |
| coil_peak_disable | Coil peak when en falls inside the correction's hold | | | 0.61 | under 1 | A | extracted core | S |
| coil_peak_duty | Coil peak in steady state, 10% to 90% duty | 0.24 | 0.65 | 0.71 | under 1 | A | extracted core | S |
| coil_peak_wake | Coil peak from a discharged output at 10% duty | 0.37 | 0.40 | 0.46 | under 1 | A | extracted core | S |
| sw_crossings | 50% crossings of sw in each period | 2 | 2 | 4 | exactly 2 | | extracted core | S |
| dead_time_rise_mismatch_fast | Rising dead time, 10 mismatch samples, fast_hot, 90% | 0.2985 | | 0.302 | 0.2 to 1.5 | ns | extracted core | S |
| powerup_gh | gh below vin with vdd absent, vdrv past 3.0 V, every start state of the latches | 0.053 | 0.067 | 0.083 | at most 500 | mV | extracted core | S |
| powerup_gl | gl with vdd absent, vdrv past 3.0 V, every start state of the latches | 0.0076 | 0.010 | 0.016 | at most 500 | mV | extracted core | S |
| powerup_coil | Largest coil current in that power-up | 0.49 | 1.57 | 1.81 | at most 10 | mA | extracted core | S |
| powerup_hold | Shifter rails and side latches from their off state with vdd absent | 0.00086 | 0.0014 | 0.0079 | at most 500 | mV | extracted core | S |

For the sequencer's slack rows, Min is the worse corner and Max the better (slow for setup, fast for hold).
Three rows are missed and stand on the sign-off's open list: the duty error at slow_hot and 10% duty (+3.72%), four crossings of sw in a period at slow_cold and 10% (both on the extracted core), and the nonlinearity, which the model gives as 0.84% at typical, 0.72% at fast_cold and 1.43%, 5.38% and 1.71% at slow_cold, slow_hot and fast_hot.
The delay stretch goals of 3 ns are missed at slow_hot (3.48 and 4.13 ns), and gate nothing.
The signed duty error spreads from -0.97% to +3.72%, and from -0.97% to +1.55% at the fourteen other points.
The runs are these:

| Run | Command | Record |
|---|---|---|
| S | `signoff run signoff/samdriv.toml` in `.ci/run` on a clean clone | Samdriv, section Results, and "Pulse-width correction in dead_time", section Results |
| R | `signoff sim signoff/samdriv.toml ron --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2 --out build/ron` | this datasheet |
| K | `signoff sim signoff/samdriv.toml wake_waves --corner typical --samples 0 --out build/wake_waves` | this datasheet |
| D | `signoff sim signoff/samdriv.toml powerdown --corner typical,slow_hot,fast_hot --samples 0 --at temp=105 -j 2 --out build/powerdown` | this datasheet |
| U | `signoff sim signoff/samdriv.toml powerup --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at state=0,1,2,3 -j 2 --out build/powerup` | this datasheet |
| E | `signoff sim signoff/samdriv.toml efficiency --corner typical --samples 0 --at duty=0.1,0.5,0.9 -j 2 --out build/efficiency` | this datasheet |
| W | `signoff sim signoff/samdriv.toml waves --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at duty=0.1,0.5,0.9 -j 2 --out build/waves` | this datasheet |
| L | `make linearity` | "Averaged output against duty", section "Results on the extracted core of the final design" |
| M | `make model-check` | "Averaged output against duty", section "Model against the transistors" |
| A | `signoff sim signoff/samdriv.toml agreement --corner typical --samples 0` | "Real-number model" |
| Q | `signoff sim signoff/samdriv.toml sequencer --corner typical --samples 0` | this datasheet |
| F | `signoff sim signoff/samdriv.toml flow --corner typical --samples 0` | this datasheet |
| C | `signoff sim signoff/samdriv.toml wake_charged --corner typical --samples 0 --at duty=0.1,0.5,0.9 --at start_out=0,3.3 -j 2`, and the same at slow_cold and slow_hot with start_out=0,3.0 and at fast_cold and fast_hot with start_out=0,3.6 | this datasheet |

Runs K, D, U, E, W, L and M were made on the design before dead_time's sw sense was preset with both channels off and restored from gh, and have not been rerun since. That change moved the duty-bench figures of run S by at most 0.06% of duty error, 0.01 ns of delay or dead time and 4 mA of valley, and left run D's worst power-down current unchanged; run W's swings of sw below are quoted as that run gave them.
Run S repeats the figures of runs A, Q, F and R to the digits given, and run C was made on the design of run S.

## Switch on-resistance

Each switch was simulated alone with its gate driven as its buffer drives it (gh at 0 V, gl at vdrv = vin), the low side's body on vss, and 100 mA through the channel (benches/ron.sp, run R, schematic).
The bench reads the current in each switch's own supply and stops with an error unless it is the whole 100 mA.

| Corner | switch_hs | switch_ls |
|---|---|---|
| typical | 0.689 ohm | 0.697 ohm |
| slow_cold | 0.651 ohm | 0.623 ohm |
| slow_hot | 0.966 ohm | 1.017 ohm |
| fast_cold | 0.498 ohm | 0.514 ohm |
| fast_hot | 0.739 ohm | 0.807 ohm |

Both switches meet the specification's 0.7 ohm at typical, the low side with only 3 mohm to spare.
At a given process and supply the resistance rises by about half from -40 C to 105 C, so temperature moves it more than process or gate drive do, and slow_cold lies below typical.

## Area

| Part | Size | Area | How it was found |
|---|---|---|---|
| level_shifter | 98.8 x 144.3 um | 14,252 um2 | bounding box of the drawn cell (build/layout/level_shifter.gds), read with KLayout |
| dead_time | 203.1 x 336.2 um | 68,275 um2 | bounding box of the drawn cell (build/layout/dead_time.gds), read with KLayout |
| switch_hs | ten blocks of 81.3 x 13.0 um | 10,540 um2 | one block as the PDK's Magic device generator draws it, times ten |
| switch_ls | ten blocks of 33.6 x 10.3 um | 3,470 um2 | one block as the PDK's Magic device generator draws it, times ten |

The drawn core is therefore 82,527 um2.
The switch arrays are not drawn yet.
Their figures are those of the schematic's devices, each block drawn with its own guard ring by sky130_fd_pr__pfet_g5v0d10v5 (W 10 um, L 0.5 um, 100 fingers) and sky130_fd_pr__nfet_g5v0d10v5 (W 7.75 um, L 0.5 um, 40 fingers), and they leave out the spacing between blocks and the wide metal that carries the load current.
Without its guard ring a block of the high side is 79.7 um long, within 0.4 um of what the 0.29 um diffusion strips between gates, which the schematic's junction areas assume, would give.
The bias, the buffers and the sequencer are not drawn, and have no area figure.

## Coil model

The duty benches load sw with the lumped pi model that coil/spiral.tcl writes for the product coil (`tclsh coil/spiral.tcl spiral -turns 2 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6`): a square spiral of 2 turns, 2.0 mm outer diameter, 100 um wide and 50 um apart, in 20 um copper.

| Element | Value | Where |
|---|---|---|
| L | 14.78 nH | in series, sw to out |
| Rs | 0.293 ohm | in series with L, at 50 MHz (0.121 ohm at DC) |
| Q | 15.9 | at 50 MHz |
| Cs | 34.5 fF | across L and Rs, from the underpass |
| Cox | 1.209 pF | at each end, to the substrate |
| Rsi | 35.7 ohm | at each end, substrate to ground |
| Csi | 0.290 pF | across each Rsi |

The inner diameter is 1.5 mm and the path 14.0 mm long, and the skin depth at 50 MHz is 9.35 um.
Note that the model carries the 50 MHz resistance at every frequency, so it overstates the coil's DC resistance by 0.17 ohm.
With this coil, a 100 mA load current reverses at every duty, and the ripple is 1.1 A peak to peak at 3.3 V and 50% duty.

## Efficiency

The efficiency bench (benches/efficiency.sp, run E) is the duty bench run on to forty clocks at typical, so that even 10% duty is steady, with every power taken as a mean over clocks 38 and 39.
The input is the power from vin, vdrv and vdd, and the output is out times the 100 mA load current.
The losses are split as follows:

| Loss | How it is measured |
|---|---|
| Switch conduction | coil current squared times the switch's on-resistance at this corner, while its gate is past the 1.0 V point that bounds the dead time |
| Body diodes | sw below pgnd with gl short of 1.0 V, or above vin with gh short of vin - 1.0 V, times the coil current |
| Gate drive | everything that vdrv and vdd deliver |
| Coil series resistance | the current through Rs squared times Rs |
| Coil substrate | what enters the coil at sw and leaves neither into out nor into the output capacitor |
| Remainder | the rest of the macro's loss: switching overlap, the charge on sw lost at hard-switched edges, and the channels while their gates slew |

| Figure | 10% | 50% | 90% | Unit |
|---|---|---|---|---|
| out | 0.207 | 1.550 | 2.868 | V |
| Coil ripple, peak to peak | 0.38 | 1.10 | 0.40 | A |
| Power from vin | 49.6 | 320.1 | 317.0 | mW |
| Power from vdrv | 22.8 | 20.7 | 22.6 | mW |
| Power from vdd | 0.14 | 0.14 | 0.14 | mW |
| Power into the coil at sw | 27.3 | 188.8 | 294.2 | mW |
| Power into the output | 20.7 | 155.0 | 286.8 | mW |
| Efficiency, output over input | 28.5 | 45.5 | 84.4 | % |
| Power stage, coil input over input | 37.6 | 55.4 | 86.6 | % |
| Loss, high-side conduction | 2.4 | 43.8 | 15.1 | mW |
| Loss, low-side conduction | 11.0 | 23.6 | 0.2 | mW |
| Loss, low-side body diode (sw below pgnd) | 7.3 | 35.3 | 5.4 | mW |
| Loss, high-side body diode (sw above vin) | 0.0 | 16.1 | 1.0 | mW |
| Loss, gate drive | 23.0 | 20.8 | 22.8 | mW |
| Loss, coil series resistance | 6.3 | 33.2 | 6.9 | mW |
| Loss, coil substrate | 0.3 | 0.7 | 0.4 | mW |
| Loss, remainder | 1.7 | 12.5 | 1.1 | mW |

The output capacitor gained less than 0.03 mW over the window at every duty, so each run is steady.
The remainder is what is left of the input once the output and every other loss are taken off.
At 50% duty the 1.1 A ripple makes switch conduction the largest loss (67 mW), and the body diodes come next (51 mW), because the dead times fall where the coil current is near its peak (0.65 A) and its valley (-0.45 A).
At 10% duty the gate drive, about 21 to 23 mW at every duty, is larger than the output, and it sets the efficiency at light load.
The high side's body diode carries nothing at 10%, because the rising edge is hard-switched there.
The drive power agrees with the duty bench's drive current (6.35 mA at 50% duty).

## Application notes

### Start-up

Start the controller at a duty of 10% or less into a discharged output, and raise the duty as the output comes up.
A 50% start into an empty 100 nF output drives the coil to about 2 A, twice the specification's 1 A limit on the coil peak.
From a 10% start the coil peaks at 0.40 A at typical and 0.46 A at most over the corners.

When en rises, the bias starts at once and the sequencer holds both switches off until the seventh rising edge of clk, so that from a 10% start into a discharged output the first sw pulse that follows pwm comes 151 to 153 ns after en.
pwm must be running and synchronous to clk by then.
The power-down current holds with pwm and clk held low, and a clk or pwm left running while en is low adds its switching current.
When en falls, run falls asynchronously and the high side turns off within 3.64 ns, even inside the pulse-width correction's hold.

You can also enable the macro into a charged output, for example after a short power-down.
With both channels off, dead_time presets its sw sense high, so the first pulse after the release ends with its pwm pulse whatever the output's voltage.
From the duty bench's 50% level, with pwm rising at the clk edge that releases run, the first sw pulse that follows pwm comes 141.8 to 162.2 ns after en at 10% and 50% duty, and no high-side on-time lasts longer than 2.12 ns at 10% or 9.77 ns at 50% (run S).
The coil then carries the output's difference from the duty's level, and from the 50% level it peaks at up to 1.06 A (fast_cold, 10% duty), beyond the specification's 1 A, so restart at a duty near the output's level or let the output discharge first.
Further from the duty's level (an output at vin with 10% or 50% duty, or at 0 V with 90%), the coil passes 1 A and the switches' drops and the low side's saturation set sw's crossings for longer than 200 ns (run C).
With the output at vin, a saturated low side leaves sw near 2.5 V as the sw sense is reset, and one high-side pulse was then held until the sense's restore from gh tripped it, for an on-time of up to 38.4 ns (typical, 50%).

### Supply order

You can bring up the supplies in any order.
While vdrv is up and vdd is missing, the vdd-absent hold forces both channels of the level shifter off, so gh stays within 0.1 mV of vin, gl within 0.02 mV of vss, and the coil carries at most 1.81 mA (run S, 1 us ramps of vin and vdrv).
When you power down, drop en before vdd, because on a slow fall of vdd the hold returns late (near 0 V of vdd at slow_hot) and the latches keep their last state until then.

### Switching node

sw swings past both rails in the dead times, because the coil current flows through the switches' body diodes until the next switch turns on.
In the falling dead time sw goes below pgnd, and in the rising dead time at 50% and 90% duty it rises above vin.
At 10% duty the coil valley is too weak to lift sw before the high side turns on, so the rising edge is hard-switched and does not pass vin.
Allow for these swings in the coil's connection and in anything else tied to sw.
The figures below come from run W (benches/waves.sp, the duty bench, extracted core), taken over clocks 11 and 12 while the switch on that side is off.

| Corner | Lowest sw, 10% | Lowest sw, 50% | Lowest sw, 90% | Above vin, 50% | Above vin, 90% | Highest sw before the high side turns on, 10% |
|---|---|---|---|---|---|---|
| typical | -1.33 V | -1.77 V | -1.15 V | 1.79 V | 1.22 V | 2.32 V |
| slow_cold | -1.36 V | -1.73 V | -1.19 V | 1.79 V | 1.23 V | 2.11 V |
| slow_hot | -1.38 V | -1.69 V | -1.09 V | 1.66 V | 1.24 V | 2.94 V |
| fast_cold | -1.32 V | -1.81 V | -1.17 V | 1.83 V | 1.28 V | 2.82 V |
| fast_hot | -1.30 V | -1.80 V | -1.12 V | 1.74 V | 1.23 V | 2.69 V |

sw thus reaches -1.09 to -1.81 V in the falling dead time and 1.22 to 1.83 V above vin in the rising one, most at 50% duty, where the coil current at each edge is largest.

The same swings cost efficiency, as the body-diode row of the efficiency table shows.

### Low duty

Below about 13% duty the sw pulse can be set by the high side's turn-on and the correction's release rather than by pwm, so the averaged output is flat there at some corners (10% to 11% at typical, to 12% at slow_cold and fast_hot, to 13% at slow_hot).
Its endpoint nonlinearity on the extracted core is 1.22% to 1.97% of vin at four corners and 4.09% at slow_hot (run L), and on the model 0.72% to 1.71% at four corners and 5.38% at slow_hot (run S), against the specification's 1% on the model.
If your loop needs a linear transfer below 15%, allow for this flat range.

## Plots

The plots are drawn by doc/plots.py from the records named under each one (`make plots`).

![Averaged output against duty](plot_linearity.png)

Averaged sw against pwm duty at the five corners.
The transistors' curves (solid) come from "Averaged output against duty", section "Results on the extracted core of the final design" (run L), and the real-number model's (dashed) from section "Model against the transistors" of the same document.
The inset repeats 10% to 20% duty, where the curves part.

![Dead times over the corners](plot_dead_times.png)

Dead times at every corner and duty, from "Pulse-width correction in dead_time", section Results (run S), with the limits of 0.2 and 1.5 ns.

![sw, gh and gl at 10% duty](plot_waves_10.png)

![sw, gh and gl at 50% duty](plot_waves_50.png)

sw, gh and gl over clock 11 at 10% and 50% duty, typical (run W).

![Wake-up](plot_wake.png)

en, run, sw and the coil current from en rising at 10% duty into a discharged output, typical (run K).

![Drawn core](core.png)

The drawn core, level_shifter beside dead_time, from the GDS that layout/core.tcl writes (`make plot`, layout/plot.py).
