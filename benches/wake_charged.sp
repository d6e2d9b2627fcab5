Samdriv wake-up bench into a charged output

* The output starts at the duty bench's precharge for 50%, with the 0.7 ohm
* switch of the typical corner, as after a short power-down. pwm rises with
* the clk edge that releases run, and duty comes from signoff. The run ends
* 219 ns after en, past the 200 ns limit.
.param duty=0.5 start_out={0.5*vin - iload*(0.7 + coil_rs)} pwm_phase=0 tstop=240n
.include benches/wake.inc
.include benches/wake_run.inc
.end
