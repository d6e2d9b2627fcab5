* ron.sp stand-ins: switches that conduct only with the gate driven on
* The high side is on with gh 1.75 V or more below vin, the low side with gl
* 1.75 V or more above pgnd. A gate left off reads 1 Gohm.
.param vin=3.3

.subckt switch_hs gh sw vin
schannel vin sw vin gh gate_hs
.model gate_hs sw vt=1.7 vh=0.05 ron=0.8 roff=1e9
.ends switch_hs

.subckt switch_ls gl sw pgnd vss
schannel sw pgnd gl pgnd gate_ls
.model gate_ls sw vt=1.7 vh=0.05 ron=0.3 roff=1e9
.ends switch_ls
