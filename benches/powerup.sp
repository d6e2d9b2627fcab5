Samdriv power-up bench

* vdd comes from signoff for each corner. vin and vdrv ramp to the top of
* their range, where the latch PMOS is strongest.
.param vtop=3.6 tramp=1u tvdd=1.5u tstop=3u iload=0.1
.csparam vdrv_ready={3.0*tramp/vtop}
.csparam tstop={tstop}
.csparam tvdd={tvdd}

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* vin and vdrv ramp with vdd at 0 V, then vdd ramps
vvin vin 0 pwl(0 0 {tramp} {vtop})
vvdrv vdrv 0 pwl(0 0 {tramp} {vtop})
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
vpgnd pgnd 0 0
vvss vss 0 0

* pwm, run and en held low through their source resistance
rpwm pwm 0 500
rrun run 0 1k
ren en 0 1k

xdut pwm run en sw vin pgnd vdrv vdd vss samdriv_analog

* coil into a discharged 100 nF and a resistor that draws 100 mA at 10% duty
vcoil sw coil_in 0
xcoil coil_in out 0 coil
cout out 0 100n
rload out 0 {0.1*vtop/iload}

* Start state of the shifter latch and the dead_time side latch of each
* channel: state 3 has both on, 2 the high side alone, 1 the low side alone,
* 0 neither. The high nodes start at 0.5 V, because vdrv is still at 0 V and
* a higher start would only forward-bias the latch PMOS drains.
.param hs_on={state > 1.5 ? 1 : 0}
.param ls_on={state > 2.5 || (state > 0.5 && state < 1.5) ? 1 : 0}
.param vstart=0.5
.ic v(xdut.hs_p)={vstart*hs_on} v(xdut.hs_n)={vstart*(1-hs_on)}
.ic v(xdut.xdead.h_s)={vstart*hs_on} v(xdut.xdead.h_sb)={vstart*(1-hs_on)}
.ic v(xdut.ls_p)={vstart*ls_on} v(xdut.ls_n)={vstart*(1-ls_on)}
.ic v(xdut.xdead.l_s)={vstart*ls_on} v(xdut.xdead.l_sb)={vstart*(1-ls_on)}

* The ramps take microseconds, so a 1 ns step is enough; the switching of
* the latches is taken by the truncation-error control.
.option abstol=1e-10
.tran 1n {tstop}

.control
set num_threads=1
save v(vin) v(vdrv) v(xdut.gh) v(xdut.gl) i(vcoil)
save v(xdut.hs_p) v(xdut.hs_n) v(xdut.ls_p) v(xdut.ls_n)
save v(xdut.xdead.h_s) v(xdut.xdead.h_sb) v(xdut.xdead.l_s) v(xdut.xdead.l_sb)
run

* margins once vdrv has passed 3.0 V, as magnitudes, since both sit within
* microvolts of their rail
let gh_gap = abs(v(vin) - v(xdut.gh))
let gl_level = abs(v(xdut.gl))
meas tran gh_gap_max max gh_gap from=$&vdrv_ready to=$&tstop
meas tran gl_max max gl_level from=$&vdrv_ready to=$&tstop
echo "gh_margin_v = $&gh_gap_max"
echo "gl_margin_v = $&gl_max"

* coil current over the whole run
let coil_abs = abs(i(vcoil))*1e3
meas tran coil_max max coil_abs
echo "coil_ma = $&coil_max"

* shifter rails and side latches just before vdd rises, largest distance
* from the off state
let off_error = abs(v(xdut.hs_p))
let distance = abs(v(xdut.ls_p))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(vdrv) - v(xdut.hs_n))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(vdrv) - v(xdut.ls_n))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(xdut.xdead.h_s))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(xdut.xdead.l_s))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(vdrv) - v(xdut.xdead.h_sb))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
let distance = abs(v(vdrv) - v(xdut.xdead.l_sb))
let off_error = off_error + (distance - off_error)*(distance gt off_error)
meas tran hold_error find off_error at=$&tvdd
echo "hold_error_v = $&hold_error"
.endc
.end
