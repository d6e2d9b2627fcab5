* Duty bench measurements
*
* A bench includes this file after its own .control block, which must run
* the transient, leave it as the current plot and not quit:
*     .include measure.inc        (from a deck in benches/)
* The bench defines .param tstart, tstop, period, vin and vdd, with tstop a
* whole number of periods after tstart, and saves these vectors:
*     v(pwm)            macro input, 0 to vdd
*     v(sw)             switching node
*     v(gh) v(gl)       switch gates
*     i(vcoil)          0 V source in series with the coil, + node at sw
*     i(vdrv) i(vdd)    the vdrv and vdd supply sources
* Where the bench's nodes or sources have other names, its control block
* makes these vectors after the run, for example
*     let gh = v(xdut.gh)
*     let vdrv#branch = i(vvdrv)
* Each period is a fixed window of one period from tstart. Figures are
* printed as "name = number". A missing parameter, vector or edge prints an
* Error line in place of that figure and of every figure after it, and
* ngspice then exits with code 1.

.csparam meas_tstart = {tstart}
.csparam meas_tstop = {tstop}
.csparam meas_period = {period}
.csparam meas_vin = {vin}
.csparam meas_vdd = {vdd}

.control
echo "measure: reading the inputs"
let meas_failures = 0

* Copy the inputs
* Preset every copy to one point, because a let that finds no vector
* leaves its target as it was.
foreach meas_name tstart tstop period vin vdd
  let meas_value = -1
  let meas_value = meas_$meas_name
  if meas_value <= 0
    echo "Error: measure: parameter $meas_name is missing or not positive"
    let meas_failures = meas_failures + 1
  end
end
foreach meas_name pwm sw gh gl coil drive logic
  let meas_$meas_name = 0
end
let meas_pwm = v(pwm)
let meas_sw = v(sw)
let meas_gh = v(gh)
let meas_gl = v(gl)
let meas_coil = i(vcoil)
let meas_drive = -i(vdrv)
let meas_logic = -i(vdd)
foreach meas_name pwm sw gh gl coil drive logic
  if length(meas_$meas_name) < 3
    echo "Error: measure: no vector for $meas_name"
    let meas_failures = meas_failures + 1
  end
end

* Check the window
if meas_failures = 0
  let meas_time = time
  let meas_points = length(meas_time)
  let meas_periods = floor((meas_tstop - meas_tstart) / meas_period + 0.5)
  if meas_periods < 1 or meas_periods > 16
    echo "Error: measure: tstart to tstop is not 1 to 16 periods"
    let meas_failures = meas_failures + 1
  else
    if abs(meas_tstart + meas_periods * meas_period - meas_tstop) > 1e-3 * meas_period
      echo "Error: measure: tstart to tstop is not a whole number of periods"
      let meas_failures = meas_failures + 1
    end
  end
  if meas_tstart < meas_time[0] or meas_tstop > meas_time[meas_points - 1]
    echo "Error: measure: the window is not inside the transient"
    let meas_failures = meas_failures + 1
  end
end

if meas_failures = 0

* Find the scan range
* Scan one period either side of the window, so that an edge that pairs
* with one inside is found.
  let meas_first = floor(mean(meas_time le meas_tstart - meas_period) * meas_points + 0.5) - 1
  if meas_first < 0
    let meas_first = 0
  end
  let meas_last = floor(mean(meas_time lt meas_tstop + meas_period) * meas_points + 0.5)
  if meas_last > meas_points - 1
    let meas_last = meas_points - 1
  end

* Set the 50% and 1.0 V levels
  let meas_level = vector(4)
  let meas_level[0] = meas_vdd / 2
  let meas_level[1] = meas_vin / 2
  let meas_level[2] = 1.0
  let meas_level[3] = meas_vin - 1.0

* Find every crossing of each signal
* A block of 64 points with no change is skipped as a whole, because the
* control language takes about 0.2 ms a point.
  let meas_signal = 0
  foreach meas_name pwm sw gl gh
    echo "measure: finding the crossings of $meas_name"
    let meas_wave = meas_$meas_name
    let meas_high = meas_wave ge meas_level[meas_signal]
    let meas_times = vector(256)
    let meas_rising = vector(256)
    let meas_point = vector(256)
    let meas_fraction = vector(256)
    let meas_count = 0
    let meas_start = meas_first
    while meas_start < meas_last
      let meas_stop = meas_start + 64
      if meas_stop > meas_last
        let meas_stop = meas_last
      end
      let meas_block = meas_high[meas_start, meas_stop]
      if vecmax(meas_block) > vecmin(meas_block)
        let meas_index = meas_start
        while meas_index < meas_stop
          if meas_high[meas_index] ne meas_high[meas_index + 1]
            if meas_count >= 256
              break
            end
            let meas_step = meas_wave[meas_index + 1] - meas_wave[meas_index]
            let meas_part = (meas_level[meas_signal] - meas_wave[meas_index]) / meas_step
            let meas_times[meas_count] = meas_time[meas_index] + meas_part * (meas_time[meas_index + 1] - meas_time[meas_index])
            let meas_rising[meas_count] = meas_high[meas_index + 1]
            let meas_point[meas_count] = meas_index
            let meas_fraction[meas_count] = meas_part
            let meas_count = meas_count + 1
          end
          let meas_index = meas_index + 1
        end
      end
      if meas_count >= 256
        echo "Error: measure: $meas_name crosses its level 256 times or more"
        let meas_failures = meas_failures + 1
        break
      end
      let meas_start = meas_stop
    end

* Take the duty and the number of crossings in each period
    let meas_duty = vector(meas_periods)
    let meas_edges = vector(meas_periods)
    let meas_window = 0
    while meas_window < meas_periods
      let meas_open = meas_tstart + meas_window * meas_period
      let meas_close = meas_open + meas_period
      let meas_state = meas_high[meas_first]
      let meas_from = meas_open
      let meas_above = 0
      let meas_edges[meas_window] = 0
      let meas_crossing = 0
      while meas_crossing < meas_count
        let meas_at = meas_times[meas_crossing]
        if meas_at >= meas_close
          break
        end
        if meas_at >= meas_open
          let meas_above = meas_above + meas_state * (meas_at - meas_from)
          let meas_from = meas_at
          let meas_edges[meas_window] = meas_edges[meas_window] + 1
        end
        let meas_state = meas_rising[meas_crossing]
        let meas_crossing = meas_crossing + 1
      end
      let meas_above = meas_above + meas_state * (meas_close - meas_from)
      let meas_duty[meas_window] = meas_above / meas_period
      if meas_edges[meas_window] < 1
        let meas_number = meas_window + 1
        echo "Error: measure: $meas_name has no edge in period $&meas_number"
        let meas_failures = meas_failures + 1
      end
      let meas_window = meas_window + 1
    end

* Keep the results under the signal name
    let meas_count_$meas_name = meas_count
    let meas_times_$meas_name = meas_times
    let meas_rising_$meas_name = meas_rising
    let meas_point_$meas_name = meas_point
    let meas_fraction_$meas_name = meas_fraction
    let meas_duty_$meas_name = meas_duty
    let meas_edges_$meas_name = meas_edges
    let meas_signal = meas_signal + 1
  end
  echo "measure: crossings found"
end

* Duty error, its sign, and crossings
if meas_failures = 0
  let meas_worst = 0
  let meas_signed = 0
  let meas_crossings = -1
  let meas_window = 0
  while meas_window < meas_periods
    if meas_edges_pwm[meas_window] < 2
      echo "Error: measure: pwm lacks a rising or a falling edge in a period"
      let meas_worst = -1
      break
    end
    let meas_error = (meas_duty_sw[meas_window] - meas_duty_pwm[meas_window]) * 100
    if abs(meas_error) > meas_worst
      let meas_worst = abs(meas_error)
      let meas_signed = meas_error
    end
    let meas_distance = abs(meas_edges_sw[meas_window] - 2)
    if meas_window = 0 or meas_distance > abs(meas_crossings - 2) or (meas_distance = abs(meas_crossings - 2) and meas_edges_sw[meas_window] > meas_crossings)
      let meas_crossings = meas_edges_sw[meas_window]
    end
    let meas_window = meas_window + 1
  end
  if meas_worst < 0
    let meas_failures = meas_failures + 1
  else
    let duty_error_pct = meas_worst
    let duty_error_signed_pct = meas_signed
    let crossings = meas_crossings
    print duty_error_pct
    print duty_error_signed_pct
    print crossings
  end
end

* Delays, pwm edge to the settled sw edge of the same sense
* The settled edge is the crossing, within one period after the pwm edge,
* that starts the longest stay on the new side. A ring-back dip through 50%
* stays there far shorter, and at 10% duty one can fall between the pwm fall
* and its own sw edge. With no crossing in that period, the first one after
* it is taken, so that a missing edge reads as a long delay.
if meas_failures = 0
  let meas_delay = vector(2)
  let meas_finish = meas_time[meas_last]
  foreach meas_word 1 0
    let meas_sense = $meas_word
    let meas_delay[meas_sense] = -1
    let meas_crossing = 0
    while meas_crossing < meas_count_pwm
      let meas_at = meas_times_pwm[meas_crossing]
      if meas_at >= meas_tstart and meas_at < meas_tstop and meas_rising_pwm[meas_crossing] = meas_sense
        let meas_found = -1
        let meas_longest = 0
        let meas_other = 0
        while meas_other < meas_count_sw
          let meas_edge = meas_times_sw[meas_other]
          if meas_found < 0 and meas_edge > meas_at and meas_rising_sw[meas_other] = meas_sense
            let meas_found = meas_edge - meas_at
          end
          if meas_edge > meas_at and meas_edge < meas_at + meas_period and meas_rising_sw[meas_other] = meas_sense
            let meas_stay = meas_finish - meas_edge
            if meas_other < meas_count_sw - 1
              let meas_stay = meas_times_sw[meas_other + 1] - meas_edge
            end
            if meas_stay > meas_longest
              let meas_longest = meas_stay
              let meas_found = meas_edge - meas_at
            end
          end
          let meas_other = meas_other + 1
        end
        if meas_found < 0
          echo "Error: measure: a pwm edge has no sw edge after it"
          let meas_delay[meas_sense] = -1
          break
        end
        if meas_found > meas_delay[meas_sense]
          let meas_delay[meas_sense] = meas_found
        end
      end
      let meas_crossing = meas_crossing + 1
    end
  end
  if meas_delay[1] > 0
    let delay_rise_ns = meas_delay[1] * 1e9
    print delay_rise_ns
  else
    echo "Error: measure: no rising delay in the window"
    let meas_failures = meas_failures + 1
  end
  if meas_delay[0] > 0
    let delay_fall_ns = meas_delay[0] * 1e9
    print delay_fall_ns
  else
    echo "Error: measure: no falling delay in the window"
    let meas_failures = meas_failures + 1
  end
end

* Dead times, one gate edge to the nearest edge of the other gate
* The nearest edge on either side is taken, so that an overlap reads as a
* negative dead time. Of all periods, the value closest to a limit is kept.
if meas_failures = 0
  let meas_dead = vector(2)
  let meas_margin = vector(2)
  foreach meas_word 0 1
    let meas_sense = $meas_word
    if meas_sense = 0
      let meas_from_count = meas_count_gl
      let meas_from_times = meas_times_gl
      let meas_from_rising = meas_rising_gl
      let meas_to_count = meas_count_gh
      let meas_to_times = meas_times_gh
      let meas_to_rising = meas_rising_gh
    else
      let meas_from_count = meas_count_gh
      let meas_from_times = meas_times_gh
      let meas_from_rising = meas_rising_gh
      let meas_to_count = meas_count_gl
      let meas_to_times = meas_times_gl
      let meas_to_rising = meas_rising_gl
    end
    let meas_margin[meas_sense] = 1e99
    let meas_crossing = 0
    while meas_crossing < meas_from_count
      let meas_at = meas_from_times[meas_crossing]
      if meas_at >= meas_tstart and meas_at < meas_tstop and meas_from_rising[meas_crossing] = meas_sense
        let meas_found = 1e99
        let meas_other = 0
        while meas_other < meas_to_count
          if meas_to_rising[meas_other] = meas_sense and abs(meas_to_times[meas_other] - meas_at) < abs(meas_found)
            let meas_found = meas_to_times[meas_other] - meas_at
          end
          let meas_other = meas_other + 1
        end
        let meas_found = meas_found * 1e9
        let meas_lower = meas_found - 0.2
        let meas_upper = 1.5 - meas_found
        if meas_upper < meas_lower
          let meas_lower = meas_upper
        end
        if meas_lower < meas_margin[meas_sense]
          let meas_margin[meas_sense] = meas_lower
          let meas_dead[meas_sense] = meas_found
        end
      end
      let meas_crossing = meas_crossing + 1
    end
  end
  if meas_margin[0] < 1e98 and abs(meas_dead[0]) < 1e50
    let dead_time_rise_ns = meas_dead[0]
    print dead_time_rise_ns
  else
    echo "Error: measure: no gl falling edge with a gh falling edge in the window"
    let meas_failures = meas_failures + 1
  end
  if meas_margin[1] < 1e98 and abs(meas_dead[1]) < 1e50
    let dead_time_fall_ns = meas_dead[1]
    print dead_time_fall_ns
  else
    echo "Error: measure: no gh rising edge with a gl rising edge in the window"
    let meas_failures = meas_failures + 1
  end

* Valley, coil current as gl falls through 1.0 V
  let meas_valley = -1e99
  let meas_crossing = 0
  while meas_crossing < meas_count_gl
    let meas_at = meas_times_gl[meas_crossing]
    if meas_at >= meas_tstart and meas_at < meas_tstop and meas_rising_gl[meas_crossing] = 0
      let meas_index = meas_point_gl[meas_crossing]
      let meas_current = meas_coil[meas_index] + meas_fraction_gl[meas_crossing] * (meas_coil[meas_index + 1] - meas_coil[meas_index])
      if meas_current > meas_valley
        let meas_valley = meas_current
      end
    end
    let meas_crossing = meas_crossing + 1
  end
  if meas_valley > -1e98
    let valley_ma = meas_valley * 1e3
    print valley_ma
  else
    echo "Error: measure: gl does not fall in the window"
    let meas_failures = meas_failures + 1
  end
end

* Drive current and coil peak over the window
if meas_failures = 0
  let meas_charge = integ(meas_drive + meas_logic)
  let meas_ends = vector(2)
  let meas_end = 0
  foreach meas_at_name tstart tstop
    let meas_at = meas_$meas_at_name
    let meas_index = floor(mean(meas_time lt meas_at) * meas_points + 0.5)
    if meas_index < 1
      let meas_index = 1
    end
    let meas_part = (meas_at - meas_time[meas_index - 1]) / (meas_time[meas_index] - meas_time[meas_index - 1])
    let meas_ends[meas_end] = meas_charge[meas_index - 1] + meas_part * (meas_charge[meas_index] - meas_charge[meas_index - 1])
    let meas_end = meas_end + 1
  end
  let drive_current_ma = (meas_ends[1] - meas_ends[0]) / (meas_tstop - meas_tstart) * 1e3
  print drive_current_ma

  let meas_open = floor(mean(meas_time lt meas_tstart) * meas_points + 0.5)
  let meas_close = floor(mean(meas_time le meas_tstop) * meas_points + 0.5) - 1
  let peak_a = vecmax(abs(meas_coil[meas_open, meas_close]))
  print peak_a
end

* Fail the run on any error
if meas_failures > 0
  echo "Error: measure: $&meas_failures figures or inputs failed"
  quit 1
end
echo "measure: done"
.endc
