* Wake-up bench body, shared by benches/wake.sp, benches/wake_charged.sp and
* benches/wake_waves.sp
* vin and vdd come from signoff, for each corner. The deck sets duty,
* start_out (the output's start in V), pwm_phase (pwm's rising edge after
* clk's, as a share of the period) and tstop.
.param period=20n edge=100p iload=0.1
.param ten=21n
.csparam sw_half={vin/2}
.csparam en_half={vdd/2}

.include build/synth/sequencer.spice
.include build/coil/coil.spice
.include spice/samdriv_analog.spice
.include spice/samdriv.spice

* supplies
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* clk rises at every multiple of the period, pwm pwm_phase of a period later
vclk clk_source 0 pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 500
vpwm pwm_source 0 pulse(0 {vdd} {(1+pwm_phase)*period-edge/2} {edge} {edge} {duty*period-edge} {period})
rpwm pwm_source pwm 500

* en rises 1 ns after a clk edge, the latest point before an edge is lost
ven en_source 0 pwl(0 0 {ten-edge/2} 0 {ten+edge/2} {vdd})
ren en_source en 1k

xdut pwm clk en sw vin pgnd vdrv vdd vss samdriv

* Coil into 100 nF and a resistor that draws 100 mA at the higher of the
* duty's level and the start, which holds through the operating point
vcoil sw coil_in 0
xcoil coil_in out 0 coil
cout out 0 100n
rload out 0 {max(start_out, duty*vin)/iload}
.ic v(out)={start_out}

* abstol and the 20 ps step bound as in the duty bench, where 1 pA stalled
* the transient. A 10 ps bound took twice the time and moved wake_ns and
* bias_settle_ns by at most 0.01 ns and the coil peak by 1.4 mA at typical
* and slow_hot.
.option abstol=1e-10
.tran 20p {tstop}
