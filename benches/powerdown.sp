Samdriv power-down bench

* vin and vdd come from signoff, for each corner
.param tstop=300n
.csparam vin={vin}
.csparam sense_trip={0.65*vin}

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

* en, pwm and clk held low through their source resistance
rpwm pwm 0 500
rclk clk 0 500
ren en 0 1k

xdut pwm clk en sw vin pgnd vdrv vdd vss samdriv

* output forced through the coil, at 0 V, at vin and at the sw sense trip
vcoil sw coil_in 0
xcoil coil_in out 0 coil
vout out 0 0

* abstol as in the duty bench, where 1 pA stalled the transient
.option abstol=1e-10
.tran 1n {tstop}

.control
set num_threads=1
save i(vvin) i(vvdrv) i(vvdd)

* output at 0 V
run
let supply = -(i(vvin) + i(vvdrv) + i(vvdd))
meas tran current_low avg supply from=200n to=300n
set current_low_value = $&current_low

* output at vin
alter vout dc=$&vin
run
let supply = -(i(vvin) + i(vvdrv) + i(vvdd))
meas tran current_high avg supply from=200n to=300n

set current_high_value = $&current_high

* output at the trip of dead_time's sw sense, where an inverter on sw
* would carry its largest current
alter vout dc=$&sense_trip
run
let supply = -(i(vvin) + i(vvdrv) + i(vvdd))
meas tran current_trip avg supply from=200n to=300n

* keep the largest, earlier values passed on as variables
let current_ua = $current_low_value*1e6
if $current_high_value*1e6 > current_ua
  let current_ua = $current_high_value*1e6
end
if current_trip*1e6 > current_ua
  let current_ua = current_trip*1e6
end
echo "current_ua = $&current_ua"
.endc
.end
