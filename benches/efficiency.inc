* Efficiency and loss split
*
* A deck includes this file after its own .control block, which must run
* the transient and leave it as the current plot. The deck defines .param
* tstart, tstop, vin, vdd, iload and coil_rs, and saves i(vvin), i(vvdrv),
* i(vvdd), i(vcoil), v(sw), v(out), v(xdut.gh), v(xdut.gl),
* v(xcoil.middle), v(ron_hs) and v(ron_ls), as benches/duty.inc and
* benches/efficiency.sp do. A missing vector, a window outside the run or a
* failed measure prints an Error line in place of every figure, and ngspice
* then exits with code 1.

.csparam efficiency_tstart={tstart}
.csparam efficiency_tstop={tstop}
.csparam efficiency_vin={vin}
.csparam efficiency_vdd={vdd}
.csparam efficiency_iload={iload}
.csparam efficiency_coil_rs={coil_rs}

* out's capacitor in benches/duty.inc
.csparam efficiency_cout=100e-9

.control
echo "efficiency: powers over $&efficiency_tstart s to $&efficiency_tstop s"

* Check the window
* meas clips a window that runs past the transient without an error, so
* the window is checked against the run's time first.
let efficiency_failures = 0
let efficiency_points = length(time)
if efficiency_tstop <= efficiency_tstart or efficiency_tstart < time[0] or efficiency_tstop > time[efficiency_points - 1]
  echo "Error: efficiency: the window is not inside the transient"
  let efficiency_failures = efficiency_failures + 1
end

* Preset every measure
* A failed meas, and a let that finds no vector, leave their target as it
* was, so each measure starts far below any value that it can take.
foreach name vin_w vdrv_w vdd_w sw_w out_v out_start out_stop coil_max coil_min conduction_hs_w conduction_ls_w diode_ls_w diode_hs_w coil_rs_w
  let $name = -1e30
end

let span = efficiency_tstop - efficiency_tstart
let coil = i(vcoil)
let gh = v(xdut.gh)
let gl = v(xdut.gl)

* Supplies, each source's voltage times the current it delivers
let p_vin = -i(vvin)*efficiency_vin
let p_vdrv = -i(vvdrv)*efficiency_vin
let p_vdd = -i(vvdd)*efficiency_vdd
meas tran vin_w avg p_vin from=$&efficiency_tstart to=$&efficiency_tstop
meas tran vdrv_w avg p_vdrv from=$&efficiency_tstart to=$&efficiency_tstop
meas tran vdd_w avg p_vdd from=$&efficiency_tstart to=$&efficiency_tstop
let input_w = vin_w + vdrv_w + vdd_w

* Into the coil at sw, and into the output as out times the load current
let p_sw = v(sw)*coil
meas tran sw_w avg p_sw from=$&efficiency_tstart to=$&efficiency_tstop
meas tran out_v avg v(out) from=$&efficiency_tstart to=$&efficiency_tstop
let output_w = out_v*efficiency_iload

* Energy that the output capacitor gained over the window
* It is kept apart so that a slowly settling output is not booked as loss.
* meas keeps seven digits of out, so this term resolves about 4 uW.
meas tran out_start find v(out) at=$&efficiency_tstart
meas tran out_stop find v(out) at=$&efficiency_tstop
let storage_w = 0.5*efficiency_cout*(out_stop^2 - out_start^2)/span

* Coil ripple
meas tran coil_max max coil from=$&efficiency_tstart to=$&efficiency_tstop
meas tran coil_min min coil from=$&efficiency_tstart to=$&efficiency_tstop

* Switch conduction
* The coil current squared times the switch's on-resistance (the duty
* bench's figure for this corner and temperature), while its gate is past
* the 1.0 V point that bounds the dead time. The rest of the channel's loss
* while its gate slews falls into the remainder.
let hs_on = gh lt (efficiency_vin - 1.0)
let ls_on = gl gt 1.0
let p_hs = hs_on*coil*coil*v(ron_hs)
let p_ls = ls_on*coil*coil*v(ron_ls)
meas tran conduction_hs_w avg p_hs from=$&efficiency_tstart to=$&efficiency_tstop
meas tran conduction_ls_w avg p_ls from=$&efficiency_tstart to=$&efficiency_tstop

* Body-diode conduction
* With its gate off, the switch on the side that sw has passed carries the
* coil current at the voltage by which sw lies below pgnd or above vin.
let below = (v(sw) lt 0)*(gl lt 1.0)
let above = (v(sw) gt efficiency_vin)*(gh gt (efficiency_vin - 1.0))
let p_below = below*(-v(sw))*coil
let p_above = above*(v(sw) - efficiency_vin)*(-coil)
meas tran diode_ls_w avg p_below from=$&efficiency_tstart to=$&efficiency_tstop
meas tran diode_hs_w avg p_above from=$&efficiency_tstart to=$&efficiency_tstop

* Gate drive, everything that vdrv and vdd deliver
let drive_w = vdrv_w + vdd_w

* Coil, its series resistance from the current through it, and the rest of
* what enters at sw and leaves neither into out nor into the capacitor
* (the substrate resistors under Cox)
let p_rs = (v(xcoil.middle) - v(out))^2/efficiency_coil_rs
meas tran coil_rs_w avg p_rs from=$&efficiency_tstart to=$&efficiency_tstop
let coil_w = sw_w - output_w - storage_w
let substrate_w = coil_w - coil_rs_w

* Remainder of the macro's loss: switching overlap, the charge of sw's
* capacitance lost at hard-switched edges, and the channels while their gates slew
let stage_w = input_w - sw_w
let remainder_w = stage_w - drive_w - conduction_hs_w - conduction_ls_w - diode_ls_w - diode_hs_w

* Stop on a failed measure
foreach name vin_w vdrv_w vdd_w sw_w out_v out_start out_stop coil_max coil_min conduction_hs_w conduction_ls_w diode_ls_w diode_hs_w coil_rs_w
  if $name < -1e29
    echo "Error: efficiency: $name was not measured"
    let efficiency_failures = efficiency_failures + 1
  end
end
if efficiency_failures > 0
  echo "Error: efficiency: $&efficiency_failures measures or inputs failed"
  quit 1
end

* Print in mW and %
let efficiency_pct = 100*output_w/input_w
let stage_pct = 100*sw_w/input_w
let ripple_a = coil_max - coil_min
foreach name vin vdrv vdd
  let value = {$name}_w*1e3
  echo "{$name}_mw = $&value"
end
foreach name input sw output storage conduction_hs conduction_ls diode_ls diode_hs drive coil_rs substrate remainder
  let value = {$name}_w*1e3
  echo "{$name}_mw = $&value"
end
echo "efficiency_pct = $&efficiency_pct"
echo "stage_pct = $&stage_pct"
echo "out_v = $&out_v"
echo "ripple_a = $&ripple_a"
echo "coil_max_a = $&coil_max"
echo "coil_min_a = $&coil_min"

* Refuse a run whose powers cannot hold
if input_w <= 0 or output_w <= 0 or sw_w <= output_w
  echo "Error: efficiency: input $&input_w W, at sw $&sw_w W, output $&output_w W"
  quit 1
end
echo "efficiency: done"
.endc
