* Duty bench body, run for the number of clocks that the deck sets
* vin, vdd and duty come from signoff, which sets them for each corner and row
.param period=20n edge=100p iload=0.1
.param tend={clocks*period}

* measured over the last two clocks but one
.param tstart={(clocks-3)*period} tstop={(clocks-1)*period}

* Switch on-resistance at 25 C for the corner's process family (vin tells
* them apart), and its temperature slope, from benches/blocks/switch_tb.sp
.param ron_hs25={vin < 3.15 ? 0.78 : vin > 3.45 ? 0.61 : 0.69}
.param ron_ls25={vin < 3.15 ? 0.82 : vin > 3.45 ? 0.65 : 0.70}
.param slope_hs=0.0028 slope_ls=0.0031

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* supplies, vin and vdrv joined outside the macro but metered apart
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* pwm from the middle of an on-time, through a 500 ohm source
vpwm pwm_source 0 pulse({vdd} 0 {duty*period/2-edge/2} {edge} {edge} {(1-duty)*period-edge} {period})
rpwm pwm_source pwm 500

* run and en held high through the controller's output resistance
vrun run_source 0 {vdd}
rrun run_source run 1k
ven en_source 0 {vdd}
ren en_source en 1k

xdut pwm run en sw vin pgnd vdrv vdd vss samdriv_analog

* coil into 100 nF and a 100 mA sink
vcoil sw coil_in 0
xcoil coil_in out 0 coil
cout out 0 100n
iout out 0 {iload}

* Hold sw during the operating point only, and out at its operating point
* then at the average of sw over the last period, less the coil's drop, up
* to the release. The output's slow time constant is about 100 ns, so a
* start that missed the real average of sw by a few tens of mV still showed
* in clocks 11 and 12. The op point starts at D vin less the load drop of
* this corner's R_on. temper is known to B sources and not to .param. An S
* switch on sw stalled the transient once sw rose above vin, so the holds
* are B sources.
.param trelease={9.5*period}
bprecharge precharge 0 v=duty*vin - iload*(duty*ron_hs25*(1 + slope_hs*(temper-25)) + (1-duty)*ron_ls25*(1 + slope_ls*(temper-25)) + coil_rs)
bswhold swhold 0 v=v(precharge) + iload*coil_rs
vhold hold 0 pwl(0 1 1p 0)
bhold_sw sw swhold i=1000*v(hold)*(v(sw)-v(swhold))

* Average sw over each period: integrate, read the total just before the
* end of the period, then reset. A delay line for a running average made
* the transient fail at the sw edges.
.param twindow={period-270p}
vsample sample 0 pulse(0 1 {period-500p} 20p 20p 180p {period})
vreset reset 0 pulse(0 1 {period-250p} 20p 20p 180p {period})
bintegral 0 integral i=1e-12*(1-v(hold))*v(sw)/twindow - 0.05*v(reset)*v(integral)
cintegral integral 0 1p
rintegral integral 0 1e9
bsample 0 swaverage i=0.05*v(sample)*(v(integral)-v(swaverage))
caverage swaverage 0 1p
raverage swaverage swhold 1e9

* out follows the average until the release
vrelease release 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)
bhold_out out 0 i=1000*v(release)*(v(out)-v(swaverage)+iload*coil_rs)

* abstol: at the kit's default of 1 pA the transient stalled while the high
* side's body diode carried the coil current, with sw above vin (see
* doc/failures/duty-bench-stall.md). 100 pA is far below every current
* that a figure reads. A 20 ps step bounds the step size; the edges are
* taken by the truncation-error control.
.option abstol=1e-10
.tran 20p {tend}

.control
set num_threads=1
save v(pwm) v(sw) v(xdut.gh) v(xdut.gl) i(vcoil) i(vvdrv) i(vvdd)
run
let gh = v(xdut.gh)
let gl = v(xdut.gl)
let vdrv#branch = i(vvdrv)
let vdd#branch = i(vvdd)
.endc
