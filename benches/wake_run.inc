* Wake-up bench run and figures, after benches/wake.inc
* benches/wake.tcl reads wake.txt after the run and prints wake_ns and
* hs_on_max_ns.

.control
set num_threads=1
save v(en) v(xdut.run) v(pwm) v(sw) v(xdut.xana.gh) v(xdut.xana.vbn) i(vcoil)
run

* Write the edges for benches/wake.tcl
let run = v(xdut.run)
let gh = v(xdut.xana.gh)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) run v(pwm) v(sw) gh

* bias settled, vbn within 2% of its final value for good
meas tran en_time when v(en)=$&en_half rise=1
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
