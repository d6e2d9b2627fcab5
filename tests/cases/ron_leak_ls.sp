* ron.sp stand-ins: the low side's channel returns to its body, vss
* pgnd then carries no current, which the bench must refuse.
.param vin=3.3

.subckt switch_hs gh sw vin
rchannel vin sw 0.5
.ends switch_hs

.subckt switch_ls gl sw pgnd vss
rchannel sw vss 1.25
.ends switch_ls
