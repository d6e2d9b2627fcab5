# Real-number model

model/samdriv.sv is a SystemVerilog model of the macro's switching node, written for Icarus Verilog.
It gives the delay of each edge, both dead times and the averaged output against duty, and it drives the switch states that the sequencer's testbench checks.
Its parameters are block figures that the model bench simulates at the corner being run, so the model follows the drawn core and every corner without a table of results.

## Equations

Each period starts with the low side on and the coil current i flowing from sw into the coil.
The four phases follow from the pwm edges.

| Phase | Starts | sw | Coil current |
|---|---|---|---|
| low side on | gl rises through 1.0 V | -i ron_ls | exponential towards -v_out / (ron_ls + coil_rs) |
| rising dead time | ls_off after pwm rises | C_sw dv/dt = -i, clamped at vin + diode_hs + diode_hs_ohm (-i) | L di/dt = v - v_out - i coil_rs |
| high side on | dead_rise later | ramps at vin / slew from its value at turn-on, then vin - i ron_hs | exponential towards (vin - v_out) / (ron_hs + coil_rs) |
| falling dead time | high side off | C_sw dv/dt = -i, clamped at -(diode_ls + diode_ls_ohm i) | L di/dt = v - v_out - i coil_rs |

The coil current at the low side's turn-off is the valley.
A strong valley swings sw to vin and past it through the high side's body diode before the high side conducts.
A weak one, as at 10% duty, turns round in the LC resonance of the coil and the node (about 1.9 ns) and leaves the node part way up, and the high side pulls it the rest of the way (the hard-switched remainder).
ls_off and dead_rise move linearly with the valley current between their values at -50 mA and -400 mA.
After a pwm low time of 2 ns or less (90% duty) the rising dead time takes the shorter value measured after such a low time, and from 3 ns on its full value, with a straight line between; a run of the edge deck with low times of 2, 3, 4 and 6 ns at typical gave 0.353, 0.584, 0.591 and 0.591 ns.

The high side turns off at

    t_off = t_pwm_fall + hs_off_delay + stretch_share (t_trip - t_ls_off)

where t_trip is the time at which sw passes 0.65 vin, so each pulse is stretched by a share of its own rising lateness.
When the request ends before the high side conducts, the correction's hold keeps it on for at least

    min_on + (min_on_hard - min_on) (vin - v_b) / vin

after its turn-on, with v_b the node's voltage as the high side turns on, because the hold waits for gh to pass vdrv/2 and the gate's Miller plateau grows with the swing that is left.
This is the flat low end of the transfer.
The low side turns on dead_fall after the high side turns off, or dead_fall_held after a held pulse, since its own delay has then run out; the model moves between the two over the first 50 ps of hold, because a step made the iteration toggle between two periods at slow_cold and 10%.

The output is held at v_out.
After each period v_out moves by half the loop resistance times the difference of the coil's mean current from the 100 mA load, so the steady state has the load current in the coil and v_out at the average of sw less the coil's drop.
A duty is settled once three periods in a row agree within 0.002% of vin and the coil's mean is within 0.2 mA of the load.
Where a weak swing peaks near the sw trip, the trip comes early in some periods and on the hard-switched rise in others, and the periods repeat in a cycle without settling one by one; after 120 periods the model then takes the mean of forty periods, once two such means agree within 0.005% of vin.
A duty that settles in neither way within 400 periods stops the sweep with an error.
While a switch conducts, the coil current is integrated exactly; in each dead time and each hard-switched edge the node is stepped in 2 ps.

## Parameters

benches/model_edges.sp runs samdriv_analog with the coil's current forced by a source at its far end, six pwm pulses 16 ns apart, and the corner's header and cells (level_shifter and dead_time from their extraction).
The coil holds its current through an edge of a few nanoseconds, so each pulse sees the current it would see in steady state.
benches/model.tcl reads the edges and works out the parameters.

| Parameter | From |
|---|---|
| ls_off_delay, dead_rise | pulse 1 (valley -0.4 A), pwm rising to gl through 1.0 V, then to gh through vin - 1.0 V |
| ls_off_weak, dead_rise_weak | pulse 4 (-50 mA) |
| dead_fall | pulse 1, gh through vin - 1.0 V to gl through 1.0 V |
| dead_fall_held | pulse 4 |
| dead_rise_short | pulse 6, after its 2 ns low time |
| stretch_share, hs_off_delay | pulses 1 and 2 (valley 0, hard-switched): the change of pwm falling to gh rising over the change of lateness |
| min_on, min_on_hard | pulses 4 and 5 (1 ns, -50 mA and 0 A): gh's on-time between its vin - 1.0 V points |
| c_sw | pulse 4: charge from gl through 1.0 V until sw reaches 0.6 vin, which holds the low side's gate-drain charge |
| slew | pulse 2: gh on to sw at 0.9 vin, over 0.9 |
| diode_hs, diode_hs_ohm | sw's peak above vin in the rising dead time of pulses 1 and 3 (0.4 A and 0.15 A) |
| diode_ls, diode_ls_ohm | sw's lowest point in the falling dead time of pulses 1 and 2 (0.6 A and 0.2 A) |
| ron_hs, ron_ls | sw at the steady 0.6 A and -0.4 A of pulse 1 |
| coil_l, coil_rs | build/coil/coil.spice |

A missing edge, a value that is not a number, or a parameter outside its plausible range stops the bench with an error.

## Benches

| Bench | Command | Prints |
|---|---|---|
| model | `tclsh benches/model.tcl nonlinearity` | the parameters, the averaged sw from 10% to 90% in 1% steps, and nonlinearity_pct, the largest deviation from the line through 10% and 90% in % of vin |
| agreement | `tclsh benches/model.tcl agreement` | the same parameters, the transistors' steady 50% (benches/linearity.sp run to 16 clocks, the mean of clocks 13 to 16) and error_pct, the magnitude of the difference in % of vin |

Both run in signoff/samdriv.toml at their rows' corners.
`make model-check` runs the model bench at the five corners and sets its transfer beside the transistors' record in "Averaged output against duty" (benches/model_check.tcl), and fails where the model misses the record's 10% or 90% point by more than 1% of vin, the nonlinearity row's limit.
The results are recorded in that document, section "Model against the transistors".

## Limits of the model

- At slow_cold and 10% the model's valley is -33 mA against the transistors' -42 mA, so its node does not reach vin/2 before the high side turns on, and the four crossings of sw that the transistors show there do not appear.
- The switch states that the ports high_on and low_on give in time use the edge delays alone (ls_off_delay, dead_rise, hs_off_delay, min_on, dead_fall), with a pulse shorter than the turn-on path held for min_on as the hold does, a pulse started when run rises while pwm is high, and both switches off disable_delay after run falls; the stretch and the node's swing act only in the steady periods of the sweep.
- The gate points of 1.0 V stand for the switches' conduction, which the design review found true within 0.03 ns.
- ls_off and dead_rise are taken at two currents and interpolated; min_on at two node voltages.
