Samdriv wake-up bench

* 10% pwm into a discharged output, pwm rising half a period after clk
.param duty=0.1 start_out=0 pwm_phase=0.5 tstop=320n
.include benches/wake.inc
.include benches/wake_run.inc
.end
