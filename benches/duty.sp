Samdriv duty bench

* thirteen clocks, measured over clocks 11 and 12
.param clocks=13
.include benches/duty.inc
.include benches/measure.inc
.end
