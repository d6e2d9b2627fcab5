Samdriv duty bench started with the sw sense at 0 V

* The duty bench from the middle of an on-time at every duty, the high side
* conducting, and the correction set through the operating point as after
* a missed sense trip: the sw sense divider at 0 V, the done latch clear and
* the release latch reset, so that the hold is closed and the charge runs.
* The figures of clocks 11 and 12 show whether the edges follow pwm from
* 200 ns on.
.param clocks=13
.include benches/duty.inc
.param start_high=1
.ic v(xdut.xdead.t_swx)=0 v(xdut.xdead.t_done)=0 v(xdut.xdead.t_doneb)={vin}
.ic v(xdut.xdead.t_rel)=0 v(xdut.xdead.t_relb)={vin}
.include benches/measure.inc
.end
