* ron.sp stand-ins: the high side's channel returns to gh, not to vin
* vin then delivers no current, which the bench must refuse.
.param vin=3.3

.subckt switch_hs gh sw vin
rchannel gh sw 0.5
.ends switch_hs

.subckt switch_ls gl sw pgnd vss
rchannel sw pgnd 1.25
.ends switch_ls
