Samdriv edge timing for the model

* The coil current is forced by a source at the coil's far end, because
* the coil holds its current through each few-nanosecond edge. Four pwm
* pulses, 16 ns apart, each with its own current before the rising edge
* (valley) and before the falling edge (peak):
*   1  valley -0.4 A, peak 0.6 A, 6 ns   full swing both ways
*   2  valley 0,      peak 0.2 A, 6 ns   hard-switched rise
*   3  valley -0.15 A, peak 0.35 A, 6 ns  full swing at a weaker current
*   4  -0.05 A throughout, 1 ns           request gone before the high side conducts
*   5  0 A throughout, 1 ns               the same, hard-switched
*   6  -0.15 A throughout, 8 ns, then 2 ns low and 1.5 ns high, as at 90%
* vin and vdd come from signoff or the model bench's header.
.param edge=100p slot=16n first=6n width=6n short=1n gap=2n
.param valley1=-0.4 peak1=0.6 valley2=0 peak2=0.2 valley3=-0.15 peak3=0.35 weak=-0.05
.param tstop={first + 6*slot}

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* supplies, vin and vdrv joined outside the macro
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* pwm through a 500 ohm source, 50% points at first + n slot
.param r1={first} r2={first+slot} r3={first+2*slot} r4={first+3*slot} r5={first+4*slot} r6={first+5*slot}
vpwm pwm_source 0 pwl(0 0
+ {r1-edge/2} 0 {r1+edge/2} {vdd} {r1+width-edge/2} {vdd} {r1+width+edge/2} 0
+ {r2-edge/2} 0 {r2+edge/2} {vdd} {r2+width-edge/2} {vdd} {r2+width+edge/2} 0
+ {r3-edge/2} 0 {r3+edge/2} {vdd} {r3+width-edge/2} {vdd} {r3+width+edge/2} 0
+ {r4-edge/2} 0 {r4+edge/2} {vdd} {r4+short-edge/2} {vdd} {r4+short+edge/2} 0
+ {r5-edge/2} 0 {r5+edge/2} {vdd} {r5+short-edge/2} {vdd} {r5+short+edge/2} 0
+ {r6-edge/2} 0 {r6+edge/2} {vdd} {r6+8n-edge/2} {vdd} {r6+8n+edge/2} 0
+ {r6+8n+gap-edge/2} 0 {r6+8n+gap+edge/2} {vdd} {r6+9.5n+gap-edge/2} {vdd} {r6+9.5n+gap+edge/2} 0)
rpwm pwm_source pwm 500
vrun run_source 0 {vdd}
rrun run_source run 1k
ven en_source 0 {vdd}
ren en_source en 1k

xdut pwm run en sw vin pgnd vdrv vdd vss samdriv_analog

* Coil current, positive from sw into the coil
* Each change is a 3 ns ramp placed in the middle of an on or off time,
* away from every edge.
vcoil sw coil_in 0
xcoil coil_in coil_far 0 coil
icoil coil_far 0 pwl(0 {valley1}
+ {r1+3.5n} {valley1} {r1+6.5n} {peak1} {r1+10n} {peak1} {r1+13n} {valley2}
+ {r2+3.5n} {valley2} {r2+6.5n} {peak2} {r2+10n} {peak2} {r2+13n} {valley3}
+ {r3+3.5n} {valley3} {r3+6.5n} {peak3} {r3+10n} {peak3} {r3+13n} {weak}
+ {r4+10n} {weak} {r4+13n} 0
+ {r5+10n} 0 {r5+13n} {valley3})

.option abstol=1e-10
.tran 20p {tstop}

.csparam edges_vin={vin}
.csparam edges_vdd={vdd}
.csparam edges_r1={r1}
.csparam edges_slot={slot}
.csparam edges_width={width}
.csparam edges_gap={gap}
.csparam edges_valley1={valley1}
.csparam edges_peak1={peak1}
.csparam edges_peak2={peak2}
.csparam edges_valley3={valley3}

.control
set num_threads=1
save v(pwm) v(sw) v(xdut.gh) v(xdut.gl)
echo "model_edges: transient of four pulses"
run

* Gate and node thresholds
let half = edges_vdd/2
let gl_off = 1.0
let gh_on = edges_vin - 1.0
let sw_low = 0.1*edges_vin
let sw_high = 0.6*edges_vin
let sw_trip = 0.65*edges_vin
let sw_full = 0.9*edges_vin

* Times of each pulse's edges
* Every result is preset to -1, because a measure that finds nothing
* leaves its vector as it was.
let pulse = 1
while pulse <= 5
  foreach name pwm_rise pwm_fall gl_fall gh_fall gh_rise gl_rise sw_trip sw_low sw_high sw_full
    let edges_$name = -1
  end
  let from = edges_r1 + (pulse - 1)*edges_slot - 1n
  meas tran edges_pwm_rise when v(pwm)=$&half rise=1 from=$&from
  meas tran edges_pwm_fall when v(pwm)=$&half fall=1 from=$&from
  meas tran edges_gl_fall when v(xdut.gl)=$&gl_off fall=1 from=$&from
  meas tran edges_gh_fall when v(xdut.gh)=$&gh_on fall=1 from=$&from
  meas tran edges_gh_rise when v(xdut.gh)=$&gh_on rise=1 from=$&edges_gh_fall
  meas tran edges_gl_rise when v(xdut.gl)=$&gl_off rise=1 from=$&edges_gh_rise
  let sw_from = edges_pwm_rise + 0.3n
  meas tran edges_sw_low when v(sw)=$&sw_low rise=1 from=$&sw_from
  meas tran edges_sw_high when v(sw)=$&sw_high rise=1 from=$&sw_from
  meas tran edges_sw_trip when v(sw)=$&sw_trip rise=1 from=$&sw_from
  meas tran edges_sw_full when v(sw)=$&sw_full rise=1 from=$&sw_from
  echo "pulse_{$&pulse}_pwm_rise = $&edges_pwm_rise"
  echo "pulse_{$&pulse}_pwm_fall = $&edges_pwm_fall"
  echo "pulse_{$&pulse}_gl_fall = $&edges_gl_fall"
  echo "pulse_{$&pulse}_gh_fall = $&edges_gh_fall"
  echo "pulse_{$&pulse}_gh_rise = $&edges_gh_rise"
  echo "pulse_{$&pulse}_gl_rise = $&edges_gl_rise"
  echo "pulse_{$&pulse}_sw_trip = $&edges_sw_trip"
  echo "pulse_{$&pulse}_sw_low = $&edges_sw_low"
  echo "pulse_{$&pulse}_sw_high = $&edges_sw_high"
  echo "pulse_{$&pulse}_sw_full = $&edges_sw_full"
  let pulse = pulse + 1
end

* Rising dead time after the 2 ns low time of pulse 6
let from = edges_r1 + 5*edges_slot + 8n + edges_gap - 0.5n
let edges_gl_fall = -1
let edges_gh_fall = -1
meas tran edges_gl_fall when v(xdut.gl)=$&gl_off fall=1 from=$&from
meas tran edges_gh_fall when v(xdut.gh)=$&gh_on fall=1 from=$&edges_gl_fall
echo "gap_gl_fall = $&edges_gl_fall"
echo "gap_gh_fall = $&edges_gh_fall"

* Node overshoot above vin in the rising dead time, and below 0 V in the
* falling one, of the pulses that swing fully, from each pwm edge
foreach pulse 1 3
  let from = edges_r1 + ($pulse - 1)*edges_slot
  let edges_gh_fall = -1
  meas tran edges_gh_fall when v(xdut.gh)=$&gh_on fall=1 from=$&from
  let edges_top = -1
  meas tran edges_top max v(sw) from=$&from to=$&edges_gh_fall
  echo "pulse_{$pulse}_sw_top = $&edges_top"
end
foreach pulse 1 2
  let from = edges_r1 + ($pulse - 1)*edges_slot + edges_width
  let edges_gh_rise = -1
  let edges_gl_rise = -1
  meas tran edges_gh_rise when v(xdut.gh)=$&gh_on rise=1 from=$&from
  meas tran edges_gl_rise when v(xdut.gl)=$&gl_off rise=1 from=$&edges_gh_rise
  let edges_bottom = 1
  meas tran edges_bottom min v(sw) from=$&from to=$&edges_gl_rise
  echo "pulse_{$pulse}_sw_bottom = $&edges_bottom"
end

* Switch drops at a steady current, 1 ns before each ramp of pulse 1, and
* sw before the weak pulse
let at_low = edges_r1 - 1n
let at_high = edges_r1 + 7n
meas tran edges_sw_valley find v(sw) at=$&at_low
meas tran edges_sw_peak find v(sw) at=$&at_high
echo "sw_at_valley_1 = $&edges_sw_valley"
echo "sw_at_peak_1 = $&edges_sw_peak"
let at_weak = edges_r1 + 3*edges_slot - 1n
meas tran edges_sw_weak find v(sw) at=$&at_weak
echo "sw_at_weak = $&edges_sw_weak"
echo "vin = $&edges_vin"
.endc
.end
