Samdriv steady-state check of the duty bench

* Run the duty bench on to forty clocks, and compare clocks 38 and 39 with
* the 11 and 12 that the duty bench measures.
.param clocks=40
.include benches/duty.inc
.csparam steady_period={period}
.csparam steady_half={vin/2}
.csparam steady_clocks={clocks}

.control
let t_span = 2*steady_period
let t_early = 10*steady_period
let t_early_end = t_early + t_span
let t_late = (steady_clocks - 3)*steady_period
let t_late_end = t_late + t_span

* valley of the coil current in each window
meas tran valley_early min i(vcoil) from=$&t_early to=$&t_early_end
meas tran valley_late min i(vcoil) from=$&t_late to=$&t_late_end

* time of sw above half of vin in each window
let above = v(sw) gt steady_half
meas tran high_early integ above from=$&t_early to=$&t_early_end
meas tran high_late integ above from=$&t_late to=$&t_late_end

let valley_change_ma = abs(valley_late - valley_early)*1e3
let duty_change_pct = abs(high_late - high_early)/t_span*100
echo "valley_change_ma = $&valley_change_ma"
echo "duty_change_pct = $&duty_change_pct"
.endc
.end
