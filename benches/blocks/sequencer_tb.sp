Sequencer transistor-level check
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/synth/sequencer.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clock and enable through 1 kohm
* en rises at 25 ns, halfway between clk rising edges, so the seventh
* clk edge after it is at 150 ns.
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 24.95n 0 25.05n {vdd} 199.95n {vdd} 200.05n 0)
ren en_source en 1k

* Sequencer under test
xseq clk en run vdd vss sequencer

* Load run with the two input gates that it drives
xload1 run vss vss vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 run vss vss vdd vdd load2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set norefvalue
save v(clk) v(en) v(run) v(vdd)
echo "sequencer_tb: transient, en high from 25 ns to 200 ns"
tran 10p 240n

* Find the edges
* Preset every result to a failing value, because a measure that finds
* nothing leaves its vector as it was.
foreach name en_rise en_fall clk_edge6 clk_edge7 run_rise run_fall
  let $name = -1
end
let run_after_edge6 = 99
let half = 0.5 * v(vdd)[0]
meas tran en_rise when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran clk_edge6 when v(clk)=$&half rise=6 td=$&en_rise
meas tran clk_edge7 when v(clk)=$&half rise=7 td=$&en_rise
meas tran run_rise when v(run)=$&half rise=1
meas tran run_fall when v(run)=$&half fall=1
let probe_time = clk_edge6 + 2n
meas tran run_after_edge6 find v(run) at=$&probe_time

* Report in ns
let run_rise_ns = run_rise * 1e9
let run_fall_ns = run_fall * 1e9
let clk_edge7_ns = clk_edge7 * 1e9
let clk_to_run_ns = (run_rise - clk_edge7) * 1e9
let en_to_run_ns = (run_fall - en_fall) * 1e9
print clk_edge7_ns run_rise_ns clk_to_run_ns run_fall_ns en_to_run_ns

* Check release and power-down
let failures = 0
foreach name en_rise en_fall clk_edge6 clk_edge7 run_rise run_fall
  if $name < 0
    echo "FAIL: no $name edge"
    let failures = failures + 1
  end
end
if run_after_edge6 > 0.1 * v(vdd)[0]
  echo "FAIL: run is high 2 ns after the sixth clk edge"
  let failures = failures + 1
end
if clk_to_run_ns < 0 or clk_to_run_ns > 1
  echo "FAIL: run did not rise within 1 ns of the seventh clk edge"
  let failures = failures + 1
end
if en_to_run_ns < 0 or en_to_run_ns > 1
  echo "FAIL: run did not fall within 1 ns of en"
  let failures = failures + 1
end
print failures
if failures > 0
  quit 1
end
.endc

.end
