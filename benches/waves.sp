Samdriv duty bench waveforms

* The duty bench, thirteen clocks, which also writes its waveforms into the
* run's folder (waves.txt) and prints how far sw leaves the rails
.param clocks=13
.include benches/duty.inc
.include benches/measure.inc
.csparam waves_tstart={tstart}
.csparam waves_tstop={tstop}
.csparam waves_vin={vin}

.control
echo "waves: writing waves.txt"
let coil = i(vcoil)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pwm) v(sw) gh gl coil

* Swing of sw past pgnd and vin while the switch of that side is off, its
* gate short of the 1.0 V point that bounds the dead time
let low_off = v(sw)*(gl lt 1.0)
let high_off = v(sw)*(gh gt (waves_vin - 1.0))
meas tran low_min min low_off from=$&waves_tstart to=$&waves_tstop
meas tran high_max max high_off from=$&waves_tstart to=$&waves_tstop
let sw_min_v = low_min
let sw_overshoot_v = high_max - waves_vin
echo "sw_min_v = $&sw_min_v"
echo "sw_overshoot_v = $&sw_overshoot_v"
echo "waves: done"
.endc
.end
