Samdriv efficiency and loss split

* The duty bench run on to forty clocks, so that 10% duty is steady, with
* every power taken as a mean over the duty bench's window (clocks 38 and 39)
.param clocks=40

* Save what the losses need besides the duty bench's own vectors
* This block must come before benches/duty.inc, whose control section runs
* the transient. ngspice adds the two save lists together.
.control
save i(vvin) v(out) v(xcoil.middle) v(ron_hs) v(ron_ls)
.endc

.include benches/duty.inc
.include benches/efficiency.inc
.end
