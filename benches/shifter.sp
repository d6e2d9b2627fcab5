Level shifter delay bench

* vdd and vin come from signoff for each corner; vdrv is vin
.param period=20n edge=100p cload=50f
.csparam vdd_half={vdd/2}
.csparam vdrv_half={vin/2}
.csparam period={period}

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vin}
vvss vss 0 0

* pwm at 50% duty through the macro's 500 ohm source, run high from 4 ns
vpwm pwm_source 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rpwm pwm_source pwm 500
vrun run_source 0 pwl(0 0 {4n-edge/2} 0 {4n+edge/2} {vdd})
rrun run_source run 1k

xdut pwm run hs_p hs_n ls_p ls_n vdd vdrv vss level_shifter

* Each rail carries the dead-time generator's input and its wire, about
* 40 fF and 10 fF.
chs_p hs_p vss {cload}
chs_n hs_n vss {cload}
cls_p ls_p vss {cload}
cls_n ls_n vss {cload}

.tran 2p {2.5*period}

.control
set num_threads=1
save v(pwm) v(hs_p) v(hs_n) v(ls_p) v(ls_n)
run

* second period: pwm rises at 1.5 periods and falls at 2
let t_rise = 1.4*period
let t_fall = 1.9*period
meas tran hs_n_delay trig v(pwm) val=$&vdd_half rise=1 td=$&t_rise targ v(hs_n) val=$&vdrv_half fall=1 td=$&t_rise
meas tran ls_p_delay trig v(pwm) val=$&vdd_half rise=1 td=$&t_rise targ v(ls_p) val=$&vdrv_half fall=1 td=$&t_rise
meas tran hs_p_delay trig v(pwm) val=$&vdd_half fall=1 td=$&t_fall targ v(hs_p) val=$&vdrv_half fall=1 td=$&t_fall
meas tran ls_n_delay trig v(pwm) val=$&vdd_half fall=1 td=$&t_fall targ v(ls_n) val=$&vdrv_half fall=1 td=$&t_fall

* later channel of each edge
let delay_rise_ns = hs_n_delay*1e9
if ls_p_delay > hs_n_delay
  let delay_rise_ns = ls_p_delay*1e9
end
let delay_fall_ns = hs_p_delay*1e9
if ls_n_delay > hs_p_delay
  let delay_fall_ns = ls_n_delay*1e9
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
