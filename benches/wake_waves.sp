Samdriv wake-up waveforms

* The wake-up bench, writing en, run, sw and the coil current into the
* run's folder (wake.txt) for the datasheet's plot
.param duty=0.1 start_out=0 pwm_phase=0.5 tstop=320n
.include benches/wake.inc

.control
set num_threads=1
save v(en) v(xdut.run) v(sw) i(vcoil)
run

* Write the waveforms
echo "wake_waves: writing wake.txt"
let run = v(xdut.run)
let coil = i(vcoil)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) run v(sw) coil

* wake-up, en to the first sw rising edge, to name the run in the plot
meas tran en_time when v(en)=$&en_half rise=1
meas tran sw_time when v(sw)=$&sw_half rise=1
let wake_ns = (sw_time - en_time)*1e9
echo "wake_ns = $&wake_ns"
.endc
.end
