Bias start-up, mirror currents and power-down
.include build/xschem/bias.spice

* take the corner's supplies from the run
.param vsupply={vin}
.param vlogic={vdd}

* define the unit gates of the interface
.subckt unit_n d g s
X1 d g s s sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1
.ends
.subckt unit_p d g s
X1 d g s s sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1
.ends

* give the bias its own supply
Vbias vdrv_bias 0 {vsupply}
Vdrv vdrv 0 {vsupply}
Vdd vdd 0 {vlogic}
Vmid mid 0 {vsupply/2}

* raise en at 100 ns and drop it at 400 ns, through 1 kohm
Ven en_src 0 pwl(0 0 100n 0 100.1n {vlogic} 400n {vlogic} 400.1n 0)
Ren en_src en 1k

Xbias en vbp vbn vdd vdrv_bias 0 bias

* measure one unit mirror per rail with its drain at mid supply
Vtn mid tn 0
Vtp tp mid 0
Xtn tn vbn 0 unit_n
Xtp tp vbp vdrv unit_p

* load each rail with six more unit gates
Xln1 vdrv vbn 0 unit_n
Xln2 vdrv vbn 0 unit_n
Xln3 vdrv vbn 0 unit_n
Xln4 vdrv vbn 0 unit_n
Xln5 vdrv vbn 0 unit_n
Xln6 vdrv vbn 0 unit_n
Xlp1 0 vbp vdrv unit_p
Xlp2 0 vbp vdrv unit_p
Xlp3 0 vbp vdrv unit_p
Xlp4 0 vbp vdrv unit_p
Xlp5 0 vbp vdrv unit_p
Xlp6 0 vbp vdrv unit_p

.control
set num_threads=1
save v(vbn) v(vbp) i(vtn) i(vtp) i(vbias)
echo "bias_tb: transient from power-down, en rises at 100 ns and falls at 400 ns"
tran 0.1n 600n

* average the currents over 40 ns
* The supply current alternates between time steps by about 10 uA under the
* trapezoidal method, so a single sample of it is not the drawn current.
meas tran i_sink avg i(vtn) from=350n to=390n
meas tran i_source avg i(vtp) from=350n to=390n
meas tran i_core avg i(vbias) from=350n to=390n
meas tran i_off_before avg i(vbias) from=55n to=95n
meas tran i_off_after avg i(vbias) from=550n to=590n

* time the unit sink to within 2% of its final value
let settled = 0.98 * i_sink
meas tran t_settle when i(vtn)=settled rise=1
let sink_ua = i_sink * 1e6
let source_ua = i_source * 1e6
let bias_supply_ua = -i_core * 1e6
let off_before_ua = abs(i_off_before) * 1e6
let off_after_ua = abs(i_off_after) * 1e6
let settle_ns = (t_settle - 100n) * 1e9
echo "bias_tb: results (uA, ns)"
print sink_ua source_ua bias_supply_ua settle_ns off_before_ua off_after_ua
echo "bias_tb: done"
.endc
.end
