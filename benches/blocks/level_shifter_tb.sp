* level_shifter block bench (run from the repo root: ngspice -b benches/blocks/level_shifter_tb.sp)
* corner/supply/temperature: edit the .lib corner, VDD, VDRV and .temp (runner substitutes them)
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/xschem/level_shifter.spice
.param VDD=1.8 VDRV=3.3 RSRC=1k CLOAD=50f
.temp 27
.option method=gear reltol=1e-4

Vdd vdd 0 {VDD}
Vdrv vdrv 0 {VDRV}
* pwm and run through an external source resistance
Vpwm pwm_s 0 PULSE(0 {VDD} 10n 0.1n 0.1n 9.9n 20n)
Vrun run_s 0 PWL(0 0 4n 0 4.1n {VDD})
Rpwm pwm_s pwm {RSRC}
Rrun run_s run {RSRC}
xdut pwm run hs_p hs_n ls_p ls_n vdd vdrv 0 level_shifter
* next stage load: ~40 fF dead_time input + 10 fF wire on each rail
Chp hs_p 0 {CLOAD}
Chn hs_n 0 {CLOAD}
Clp ls_p 0 {CLOAD}
Cln ls_n 0 {CLOAD}

.control
set num_threads=1
tran 2p 52n
let vh = 0.5*v(vdrv)[0]
let vl = 0.5*v(vdd)[0]
let v90 = 0.9*v(vdrv)[0]
let v10 = 0.1*v(vdrv)[0]
let ivdd = -i(vdd)
let ipwm = -i(vpwm)
* pwm rise at 10 ns: hs_n and ls_p fall; pwm fall at 20 ns: hs_p and ls_n fall
meas tran tpd_hsn_fall trig v(pwm) val=$&vl rise=1 td=29n targ v(hs_n) val=$&vh fall=1 td=29n
meas tran tpd_lsp_fall trig v(pwm) val=$&vl rise=1 td=29n targ v(ls_p) val=$&vh fall=1 td=29n
meas tran tpd_hsp_fall trig v(pwm) val=$&vl fall=1 td=39n targ v(hs_p) val=$&vh fall=1 td=39n
meas tran tpd_lsn_fall trig v(pwm) val=$&vl fall=1 td=39n targ v(ls_n) val=$&vh fall=1 td=39n
meas tran tf_hsn trig v(hs_n) val=$&v90 fall=1 td=29n targ v(hs_n) val=$&v10 fall=1 td=29n
meas tran tf_lsp trig v(ls_p) val=$&v90 fall=1 td=29n targ v(ls_p) val=$&v10 fall=1 td=29n
meas tran tf_hsp trig v(hs_p) val=$&v90 fall=1 td=39n targ v(hs_p) val=$&v10 fall=1 td=39n
meas tran tf_lsn trig v(ls_n) val=$&v90 fall=1 td=39n targ v(ls_n) val=$&v10 fall=1 td=39n
* slow latch pull-up: pwm edge to the opposite rail at 90 %
meas tran tpu_hsp trig v(pwm) val=$&vl rise=1 td=29n targ v(hs_p) val=$&v90 rise=1 td=29n
meas tran tpu_lsn trig v(pwm) val=$&vl rise=1 td=29n targ v(ls_n) val=$&v90 rise=1 td=29n
meas tran tpu_hsn trig v(pwm) val=$&vl fall=1 td=39n targ v(hs_n) val=$&v90 rise=1 td=39n
meas tran tpu_lsp trig v(pwm) val=$&vl fall=1 td=39n targ v(ls_p) val=$&v90 rise=1 td=39n
* vdrv crowbar: peak current and charge drawn over one pwm rise (30-40 ns) and fall (40-50 ns)
let idrv = -i(vdrv)
meas tran idrv_pk max idrv from=29n to=52n
meas tran q_rise integ idrv from=29.9n to=39.9n
meas tran q_fall integ idrv from=39.9n to=49.9n
meas tran ivdd_pk max ivdd from=29n to=52n
* static currents (pwm high, then pwm low, settled)
meas tran idrv_st_hi avg idrv from=38n to=39.8n
meas tran idrv_st_lo avg idrv from=48n to=49.8n
meas tran ivdd_st_lo avg ivdd from=48n to=49.8n
* thin-device drains (must stay below ~vdd)
meas tran vx_max_hp max v(xdut.xhp) from=1n to=52n
meas tran vx_max_hn max v(xdut.xhn) from=1n to=52n
meas tran vx_max_lp max v(xdut.xlp) from=1n to=52n
meas tran vx_max_ln max v(xdut.xln) from=1n to=52n
* input load: charge drawn from the pwm source on a rising edge
meas tran q_pwm integ ipwm from=29.9n to=31n
.endc
.end
