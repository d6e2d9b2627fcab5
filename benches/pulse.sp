Samdriv short pulse bench

* vin and vdd come from signoff, for each corner
.param edge=100p width=1n tpulse=30n tstop=60n
.csparam sw_half={vin/2}

.include build/coil/coil.spice
.include spice/samdriv_analog.spice

* supplies
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vvdd vdd 0 {vdd}
vpgnd pgnd 0 0
vvss vss 0 0

* one 1 ns pwm pulse, 50% to 50%, from a settled low state
vpwm pwm_source 0 pwl(0 0 {tpulse-edge/2} 0 {tpulse+edge/2} {vdd} {tpulse+width-edge/2} {vdd} {tpulse+width+edge/2} 0)
rpwm pwm_source pwm 500
vrun run_source 0 {vdd}
rrun run_source run 1k
ven en_source 0 {vdd}
ren en_source en 1k

xdut pwm run en sw vin pgnd vdrv vdd vss samdriv_analog

* coil into a discharged output and a resistive load
vcoil sw coil_in 0
xcoil coil_in out 0 coil
cout out 0 100n
rload out 0 3.3

* abstol as in the duty bench, where 1 pA stalled the transient
.option abstol=1e-10
.tran 5p {tstop}

.control
set num_threads=1
save v(sw)
run

* time sw spends above vin/2
let above = v(sw) gt sw_half
meas tran high_time integ above from=0 to=60n
let width_ns = high_time*1e9
echo "width_ns = $&width_ns"
.endc
.end
