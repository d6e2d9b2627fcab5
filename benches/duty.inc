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

* Mean of the rise and fall delays for the corner's process family, from
* duty runs of the first circuit
.param lag={vin < 3.15 ? 2.2n : vin > 3.45 ? 1.5n : 1.7n}

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* supplies, vin and vdrv joined outside the macro but metered apart
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* pwm from the middle of its longer half, through a 500 ohm source
* The coil current changes slowest there, so an error in lag costs the
* start least.
.param start_high={duty >= 0.5 ? 1 : 0}
.param first_edge={start_high ? duty*period/2 : (1-duty)*period/2}
.param first_width={start_high ? (1-duty)*period : duty*period}
vpwm pwm_source 0 pulse({start_high*vdd} {(1-start_high)*vdd} {first_edge-edge/2} {edge} {edge} {first_width-edge} {period})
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

* Switch resistance at this temperature
* temper is known to B sources and not to .param.
bron_hs ron_hs 0 v=ron_hs25*(1 + slope_hs*(temper-25))
bron_ls ron_ls 0 v=ron_ls25*(1 + slope_ls*(temper-25))
bron ron 0 v=duty*v(ron_hs) + (1-duty)*v(ron_ls)

* Operating point
* out starts at D vin less the load's drop. sw follows pwm about lag later,
* so at the start the steady coil current is the load current less lag
* times the coil's slope in that half period. sw is held where the coil
* carries that current, during the operating point only. An S switch on sw
* stalled the transient once sw rose above vin, so the holds are B sources.
bprecharge precharge 0 v=duty*vin - iload*(v(ron) + coil_rs)
bcoil_slope coil_slope 0 v=((start_high ? vin - iload*v(ron_hs) : -iload*v(ron_ls)) - v(precharge) - iload*coil_rs)/coil_l
bswhold swhold 0 v=v(precharge) + coil_rs*(iload - lag*v(coil_slope))
vhold hold 0 pwl(0 1 1p 0)
bhold_sw sw swhold i=1000*v(hold)*(v(sw)-v(swhold))

* Average of one signal over each period
* Two integrators take alternate periods, with complementary 20 ps ramps,
* so that no part of a period is lost. A single integrator reset at each
* period's end missed 250 ps there, where the rising edge and its overshoot
* above vin fall at 20% to 50% duty, and held out 31 mV low at 20%. A delay
* line for a running average made the transient fail at the sw edges.
.subckt period_average signal mean initial odd hold read_even clear_even read_odd clear_odd
beven 0 even_sum i=1e-12*(1-v(odd))*(1-v(hold))*v(signal)/period - 0.05*v(clear_even)*v(even_sum)
ceven even_sum 0 1p
reven even_sum 0 1e9
bodd 0 odd_sum i=1e-12*v(odd)*(1-v(hold))*v(signal)/period - 0.05*v(clear_odd)*v(odd_sum)
codd odd_sum 0 1p
rodd odd_sum 0 1e9
bread 0 mean i=0.05*(v(read_even)*(v(even_sum)-v(mean)) + v(read_odd)*(v(odd_sum)-v(mean)))
cread mean 0 1p
rinitial mean initial 1e9
.ends period_average

* Period timing, odd periods high
vodd odd 0 pulse(0 1 {period} 20p 20p {period-20p} {2*period})
vread_even read_even 0 pulse(0 1 {period+100p} 20p 20p 160p {2*period})
vclear_even clear_even 0 pulse(0 1 {period+400p} 20p 20p 260p {2*period})
vread_odd read_odd 0 pulse(0 1 {2*period+100p} 20p 20p 160p {2*period})
vclear_odd clear_odd 0 pulse(0 1 {2*period+400p} 20p 20p 260p {2*period})

* Averages of sw and the coil current, from the load's values until the first period ends
bswstart swstart 0 v=v(precharge) + iload*coil_rs
vilstart ilstart 0 {iload}
bcoil coil_current 0 v=i(vcoil)
xswaverage sw swaverage swstart odd hold read_even clear_even read_odd clear_odd period_average
xilaverage coil_current ilaverage ilstart odd hold read_even clear_even read_odd clear_odd period_average

* Hold out up to the release
* The target is the average of sw less the coil's drop at the load current,
* moved by the switch resistance times the coil current's own error. sw's
* average falls as the coil current rises, so without that term the hold
* followed it and the current settled with about 120 ns. After the operating
* point the hold is soft (3 S against 100 nF, 33 ns), so that out carries its
* own ripple at the release. A stiff hold, released mid-period, left the
* valley at clocks 11 and 12 5 mA off at 20% duty.
.param trelease={9.5*period}
vrelease release 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)
bhold_out out 0 i=(1000*v(hold) + 3*(1-v(hold)))*v(release)*(v(out) - v(swaverage) + iload*coil_rs - v(ron)*(v(ilaverage) - iload))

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
