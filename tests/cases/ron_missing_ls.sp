* ron.sp stand-ins: the low side is missing
.param vin=3.3

.subckt switch_hs gh sw vin
rchannel vin sw 0.5
.ends switch_hs
