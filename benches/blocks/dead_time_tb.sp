* dead_time block bench, driven by the real level_shifter rails
* run from the repo root: ngspice -b benches/blocks/dead_time_tb.sp
* corner/supply/temperature: edit the .lib corner, VDD, VDRV and .temp (runner substitutes them)
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/xschem/level_shifter.spice
.include build/xschem/dead_time.spice
.param VDD=1.8 VDRV=3.3 IU=20u PER=20n DUTY=0.5 TBOFF=1
* TBOFF: time at which the bench bias is switched off (1 s = never)
.temp 27
.option method=gear reltol=1e-4

Vdd vdd 0 {VDD}
Vdrv vdrv 0 {VDRV}
Vpwm pwm_s 0 PULSE(0 {VDD} 10n 0.1n 0.1n {DUTY*PER-0.1n} {PER})
Vrun run_s 0 PWL(0 0 4n 0 4.1n {VDD})
Rpwm pwm_s pwm 1k
Rrun run_s run 1k
xls pwm run hs_p hs_n ls_p ls_n vdd vdrv 0 level_shifter
* wire on each rail
Chp hs_p 0 10f
Chn hs_n 0 10f
Clp ls_p 0 10f
Cln ls_n 0 10f

* bench-only bias: ideal unit current into diode-connected unit devices
* (assumed unit mirror: pfet_g5v0d10v5 W=2 L=1 for vbp, nfet_g5v0d10v5 W=1 L=1 for vbn)
* bias off = IU 0: the 10 Meg resistors then take vbp to vdrv and vbn to vss;
* at TBOFF the bias is also switched off actively (vbp to vdrv, vbn to vss through 1 kohm switches)
Ibp vbp 0 PWL(0 {IU} {TBOFF} {IU} {TBOFF+0.5n} 0)
XMbp vbp vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 m=1
Rbp vbp vdrv 10Meg
Ibn vdrv vbn PWL(0 {IU} {TBOFF} {IU} {TBOFF+0.5n} 0)
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 m=1
Rbn vbn 0 10Meg
Vboff boff 0 PWL(0 0 {TBOFF} 0 {TBOFF+0.5n} 1)
Sbp vbp vdrv boff 0 swoff
Sbn vbn 0 boff 0 swoff
.model swoff sw vt=0.5 vh=0.1 ron=1k roff=1e12
* gl, sw and gh stand in for the buffers and the power stage: gl follows
* ls_on, sw and gh follow hs_on (gh inverted), each through an R C of about
* 0.5 ns
bgl gl_drive 0 v={VDRV}*(v(ls_on) > {VDRV}/2)
rgl gl_drive gl 5k
cgl gl 0 100f
bsw sw_drive 0 v={VDRV}*(v(hs_on) > {VDRV}/2)
rsw sw_drive sw 5k
csw sw 0 100f
bgh gh_drive 0 v={VDRV}*(v(hs_on) < {VDRV}/2)
rgh gh_drive gh 5k
cgh gh 0 100f
xdt hs_p hs_n ls_p ls_n vbp vbn hs_on ls_on sw gl gh vdrv_dt 0 dead_time
Chon hs_on 0 50f
Clon ls_on 0 50f
* dead_time supply current only (bias diodes excluded)
Vmeas vdrv vdrv_dt 0

.control
tran 2p 70n
let vh = 0.5*v(vdrv)[0]
let vl = 0.5*v(vdd)[0]
* third pwm period: rise at 50 ns, fall at 50 ns + duty
* turn-off delays (gates only): falling p rail -> on falling
meas tran toff_hs trig v(hs_p) val=$&vh fall=1 td=49n targ v(hs_on) val=$&vh fall=1 td=49n
meas tran toff_ls trig v(ls_p) val=$&vh fall=1 td=49n targ v(ls_on) val=$&vh fall=1 td=49n
* turn-on delays: falling n rail -> on rising
meas tran ton_hs trig v(hs_n) val=$&vh fall=1 td=49n targ v(hs_on) val=$&vh rise=1 td=49n
meas tran ton_ls trig v(ls_n) val=$&vh fall=1 td=49n targ v(ls_on) val=$&vh rise=1 td=49n
* dead times (50 % to 50 %)
meas tran dt_ls2hs trig v(ls_on) val=$&vh fall=1 td=49n targ v(hs_on) val=$&vh rise=1 td=49n
meas tran dt_hs2ls trig v(hs_on) val=$&vh fall=1 td=49n targ v(ls_on) val=$&vh rise=1 td=49n
* pwm to outputs
meas tran pwm_hs_on trig v(pwm) val=$&vl rise=1 td=49n targ v(hs_on) val=$&vh rise=1 td=49n
meas tran pwm_hs_off trig v(pwm) val=$&vl fall=1 td=49n targ v(hs_on) val=$&vh fall=1 td=49n
meas tran pwm_ls_off trig v(pwm) val=$&vl rise=1 td=49n targ v(ls_on) val=$&vh fall=1 td=49n
meas tran pwm_ls_on trig v(pwm) val=$&vl fall=1 td=49n targ v(ls_on) val=$&vh rise=1 td=49n
meas tran hs_on_width trig v(hs_on) val=$&vh rise=1 td=49n targ v(hs_on) val=$&vh fall=1 td=49n
* supply current of dead_time, bias on: settled low-side-on and high-side-on
let idt = i(vmeas)
meas tran idt_st_lson avg idt from=68n to=69.9n
meas tran idt_st_hson avg idt from=58n to=59.9n
* hs_on must stay high while on (no glitch when the state latch updates)
* (windows for the default PER=20n DUTY=0.5)
meas tran hs_on_min_while_on min v(hs_on) from=53n to=59.5n
meas tran ls_on_max_while_hs max v(ls_on) from=52n to=59.5n
* with the bias off: outputs must stay low (run with IU=0) and turn-off must still work
meas tran hs_on_max max v(hs_on) from=1n to=70n
meas tran ls_on_max max v(ls_on) from=1n to=70n
meas tran hs_on_final find v(hs_on) at=69.9n
meas tran ls_on_final find v(ls_on) at=69.9n
meas tran idt_avg_all avg idt from=1n to=70n
meas tran rc_hs trig v(xdt.h_en) val=$&vh rise=1 td=49n targ v(xdt.h_rc) val=$&vh rise=1 td=49n
.endc
.end
