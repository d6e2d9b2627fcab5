Samdriv averaged output against duty

* The duty bench run on to forty clocks, printing the average of sw over
* each of the last four
.param clocks=40
.include benches/duty.inc
.csparam linearity_period={period}
.csparam linearity_clocks={clocks}
.csparam linearity_vin={vin}

.control
let linearity_clock = linearity_clocks - 4
while linearity_clock < linearity_clocks
  let linearity_from = linearity_clock*linearity_period
  let linearity_to = linearity_from + linearity_period
  meas tran linearity_average avg v(sw) from=$&linearity_from to=$&linearity_to
  let linearity_clock = linearity_clock + 1
  echo sw_clock_{$&linearity_clock}_v = $&linearity_average
end
echo "vin_v = $&linearity_vin"
.endc
.end
