Samdriv disable bench

* vin and vdd come from signoff, for each corner
.param period=20n edge=100p iload=0.1 duty=0.1
.param clocks=11 tend={clocks*period}
.csparam period={period}
.csparam vin={vin}
.csparam vdd={vdd}
.csparam duty={duty}
.csparam clocks={clocks}

* Switch on-resistance at 25 C and its temperature slope, as in the duty
* bench, for the precharge of the output
.param ron_hs25={vin < 3.15 ? 0.78 : vin > 3.45 ? 0.61 : 0.69}
.param ron_ls25={vin < 3.15 ? 0.82 : vin > 3.45 ? 0.65 : 0.70}
.param slope_hs=0.0028 slope_ls=0.0031

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* supplies
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* pwm from the middle of an on-time, through a 500 ohm source
vpwm pwm_source 0 pulse({vdd} 0 {duty*period/2-edge/2} {edge} {edge} {(1-duty)*period-edge} {period})
rpwm pwm_source pwm 500

* en and run from one controller output, each through 1 kohm; the control
* section moves the falling edge into the hold of the last pulse
ven en_source 0 pwl(0 {vdd} 1 {vdd})
ren en_source en 1k
rrun en_source run 1k

xdut pwm run en sw vin pgnd vdrv vdd vss samdriv_analog

* coil into 100 nF and a 100 mA sink
vcoil sw coil_in 0
xcoil coil_in out 0 coil
cout out 0 100n
iout out 0 {iload}

* Start at steady state as the duty bench does: sw held during the
* operating point, out held at the average of sw until 9.5 clocks. A B
* source holds because an S switch stalled the transient with sw above vin.
.param trelease={9.5*period}
bprecharge precharge 0 v=duty*vin - iload*(duty*ron_hs25*(1 + slope_hs*(temper-25)) + (1-duty)*ron_ls25*(1 + slope_ls*(temper-25)) + coil_rs)
bswhold swhold 0 v=v(precharge) + iload*coil_rs
vhold hold 0 pwl(0 1 1p 0)
bhold_sw sw swhold i=1000*v(hold)*(v(sw)-v(swhold))
.param twindow={period-270p}
vsample sample 0 pulse(0 1 {period-500p} 20p 20p 180p {period})
vreset reset 0 pulse(0 1 {period-250p} 20p 20p 180p {period})
bintegral 0 integral i=1e-12*(1-v(hold))*v(sw)/twindow - 0.05*v(reset)*v(integral)
cintegral integral 0 1p
rintegral integral 0 1e9
bsample 0 swaverage i=0.05*v(sample)*(v(integral)-v(swaverage))
caverage swaverage 0 1p
raverage swaverage swhold 1e9
vrelease release 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)
bhold_out out 0 i=1000*v(release)*(v(out)-v(swaverage)+iload*coil_rs)

* abstol as in the duty bench, where 1 pA stalled the transient
.option abstol=1e-10
.tran 20p {tend}

.control
set num_threads=1
save v(en) v(xdut.hs_p) v(xdut.hs_on) v(xdut.gh) i(vcoil)

* reference run, en held high: the request goes off at t_req, and the hold
* ends at t_on_end
run
let t_pwm_fall = (clocks - 1)*period + duty*period/2
let rail_half = vin/2
let t_req = t_pwm_fall
let t_on_end = t_pwm_fall + 1n
meas tran t_req when v(xdut.hs_p)=rail_half fall=1 from=$&t_pwm_fall
meas tran t_on_end when v(xdut.hs_on)=rail_half fall=1 from=$&t_pwm_fall
let hold_ns = (t_on_end - t_req)*1e9
echo "disable: request off at $&t_req s, hold $&hold_ns ns"

* Each tran makes a new plot, so the times and the worst figures are
* carried from run to run as variables.
set request = "$&t_req"
set hold = "$&t_on_end"
set worst_off = 0
set worst_peak = 0

* en falls at three offsets inside the hold, from its start to its end
foreach share 0.1 0.5 0.9
  let t_fall = $request + $share*($hold - $request)
  let t_fall_end = t_fall + 100p
  let t_stop = t_fall + 10n
  alter @ven[pwl] = [ 0 $&vdd $&t_fall $&vdd $&t_fall_end 0 ]
  tran 20p $&t_stop

  * a measurement that fails keeps its old value, so start from a miss
  let t_en = $request
  let t_gh = 1
  let en_half = vdd/2
  let gh_off = vin - 0.5
  let from_en = $request - 1n
  meas tran t_en when v(en)=en_half fall=1 from=$&from_en
  meas tran t_gh when v(xdut.gh)=gh_off rise=1 from=$&t_en
  let this_ns = (t_gh - t_en)*1e9
  let coil_abs = abs(i(vcoil))
  meas tran this_peak max coil_abs
  echo "disable: en falls $share of the hold after the request, high side off in $&this_ns ns"
  if this_ns > $worst_off
    set worst_off = "$&this_ns"
  end
  if this_peak > $worst_peak
    set worst_peak = "$&this_peak"
  end
end
echo "off_ns = $worst_off"
echo "peak_a = $worst_peak"
.endc
.end
