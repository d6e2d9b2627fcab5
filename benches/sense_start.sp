Samdriv duty bench started with the sw sense at 0 V

* The duty bench from the middle of an on-time at every duty, the high side
* conducting, and the correction set through the operating point as after
* a missed sense trip: the sw sense divider at 0 V, the done latch clear,
* the release latch reset and C_T below the overflow's trip, so that the
* hold is closed and the charge runs. Without C_T set, the operating point
* charges it to vdrv and the overflow releases the hold at once.
* The figures of clocks 11 and 12 show whether the edges follow pwm from
* 200 ns on.
.param clocks=13
.include benches/duty.inc
.param start_high=1
.ic v(xdut.xdead.t_swx)=0 v(xdut.xdead.t_done)=0 v(xdut.xdead.t_doneb)={vin}
.ic v(xdut.xdead.t_rel)=0 v(xdut.xdead.t_relb)={vin} v(xdut.xdead.t_ct)=1.4
.include benches/measure.inc
.end
