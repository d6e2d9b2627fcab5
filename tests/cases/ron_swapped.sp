* ron.sp stand-ins: plain resistors, high side 1.25 ohm, low side 0.5 ohm
.param vin=3.3

.subckt switch_hs gh sw vin
rchannel vin sw 1.25
.ends switch_hs

.subckt switch_ls gl sw pgnd vss
rchannel sw pgnd 0.5
.ends switch_ls
