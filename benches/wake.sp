Samdriv wake-up bench

.include benches/wake.inc

.control
set num_threads=1
save v(en) v(sw) v(xdut.xana.vbn) i(vcoil)
run

* wake-up, en to the first sw rising edge
meas tran en_time when v(en)=$&en_half rise=1
meas tran sw_time when v(sw)=$&sw_half rise=1
let wake_ns = (sw_time - en_time)*1e9
echo "wake_ns = $&wake_ns"

* bias settled, vbn within 2% of its final value for good
let vbn = v(xdut.xana.vbn)
let vbn_final = vbn[length(vbn)-1]
let vbn_error = abs(vbn - vbn_final)/vbn_final
meas tran settle_time when vbn_error=0.02 fall=last
let bias_settle_ns = (settle_time - en_time)*1e9
echo "bias_settle_ns = $&bias_settle_ns"

* coil peak over the whole run
let coil_abs = abs(i(vcoil))
meas tran peak max coil_abs
echo "peak_a = $&peak"
.endc
.end
