// Samdriv real-number model

`timescale 1ns / 1fs

module samdriv_model #(
    // supply and load
    parameter real vin = 3.3,
    parameter real iload = 0.1,

    // edge timing from the pwm pin, s
    // The rising edge's two delays are given at a strong and a weak valley
    // current, and min_on after a full swing and after a hard-switched rise.
    // The falling dead time of a held pulse is shorter, because the low
    // side's delay has run out by the time the hold lets go; it takes that
    // value over the first hold_blend of hold, since a step there made the
    // slow_cold iteration toggle between two periods at 10% duty.
    parameter real ls_off_delay = 1.7e-9,
    parameter real ls_off_weak = 1.7e-9,
    parameter real dead_rise = 0.3e-9,
    parameter real dead_rise_weak = 0.3e-9,
    parameter real valley_strong = -0.4,
    parameter real valley_weak = -0.05,
    parameter real hs_off_delay = 1.7e-9,
    parameter real dead_rise_short = 0.3e-9,
    parameter real short_low = 2e-9,
    parameter real dead_fall = 0.5e-9,
    parameter real dead_fall_held = 0.4e-9,
    parameter real hold_blend = 0.05e-9,
    parameter real min_on = 1.5e-9,
    parameter real min_on_hard = 1.5e-9,
    parameter real disable_delay = 2.0e-9,

    // pulse-width correction
    parameter real stretch_share = 3.0 / 7.0,
    parameter real sense_share = 0.65,

    // switches and node
    parameter real ron_hs = 0.7,
    parameter real ron_ls = 0.7,
    parameter real c_sw = 6.0e-12,
    parameter real slew = 0.3e-9,
    parameter real diode_hs = 0.8,
    parameter real diode_hs_ohm = 0.5,
    parameter real diode_ls = 0.8,
    parameter real diode_ls_ohm = 0.5,

    // coil
    parameter real coil_l = 14.8e-9,
    parameter real coil_rs = 0.29,

    // integration
    parameter real period = 20e-9,
    parameter real step = 2e-12
) (
    input  logic pwm,
    input  logic run,
    output logic high_on,
    output logic low_on,
    output real  sw
);

  // Switch states against time
  // A run edge cancels every change still waiting. A pulse is not cancelled
  // by its own pwm fall, because the hold keeps the high side on for min_on
  // once it conducts, and the low side's turn-on after a fall is dropped
  // once a later rise has turned the low side off. A pwm that is already
  // high when run rises starts a pulse, as a rise would.
  integer run_number = 0;
  integer rise_number = 0;
  integer low_off_number = 0;
  realtime high_from = 0;

  initial begin
    high_on = 1'b0;
    low_on = 1'b0;
    sw = 0.0;
  end

  always @(posedge pwm) if (run) begin
    rise_number += 1;
    turn_on(run_number, rise_number);
  end

  always @(negedge pwm) if (run) turn_off(run_number, rise_number);

  always @(negedge run) begin
    run_number += 1;
    disable_both(run_number);
  end

  always @(posedge run) begin
    run_number += 1;
    if (pwm) begin
      rise_number += 1;
      turn_on(run_number, rise_number);
    end else begin
      low_side_on(run_number, rise_number);
    end
  end

  always @(high_on or low_on) sw = high_on ? vin - iload * ron_hs : low_on ? -iload * ron_ls : sw;

  task automatic turn_on(input integer number, input integer rise);
    high_from = $realtime + (ls_off_delay + dead_rise) * 1e9;
    fork
      begin
        #(ls_off_delay * 1e9);
        if (number == run_number) begin
          low_on = 1'b0;
          low_off_number = rise;
        end
        #(dead_rise * 1e9);
        if (number == run_number) high_on = 1'b1;
      end
    join_none
  endtask

  task automatic turn_off(input integer number, input integer rise);
    realtime off_at;
    off_at = $realtime + hs_off_delay * 1e9;
    if (off_at < high_from + min_on * 1e9) off_at = high_from + min_on * 1e9;
    off_at -= $realtime;
    fork
      begin
        #(off_at);
        if (number == run_number) begin
          high_on = 1'b0;
          low_side_on(number, rise);
        end
      end
    join_none
  endtask

  task automatic low_side_on(input integer number, input integer rise);
    fork
      begin
        #(dead_fall * 1e9);
        if (number == run_number && low_off_number <= rise && !high_on) low_on = 1'b1;
      end
    join_none
  endtask

  task automatic disable_both(input integer number);
    fork
      begin
        #(disable_delay * 1e9);
        high_on = 1'b0;
        low_on = 1'b0;
      end
    join_none
  endtask

  // Steady period at one duty
  // The switching node, the coil current and the averaged output are
  // integrated period after period until the coil's mean current equals the
  // load and the average of sw stops moving. While a switch conducts, sw is
  // its on-voltage and the coil current an exact exponential; in each dead
  // time and each hard-switched edge the node is stepped.
  real node, coil, output_v, time_now;
  real window_sw, window_coil;
  real result_duty = 0.0;
  real result_average, result_delay_rise, result_delay_fall, result_valley, result_peak;
  integer result_periods = -1;

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function automatic real diode_drop(input real volts, input real ohms, input real current);
    diode_drop = volts + ohms * (current > 0.0 ? current : 0.0);
  endfunction

  // Advance with a switch on: sw = source - coil ron
  task automatic conduct(input real source, input real ron, input real span);
    real resistance, final_coil, decay, charge;
    resistance = ron + coil_rs;
    final_coil = (source - output_v) / resistance;
    decay = $exp(-span * resistance / coil_l);
    charge = final_coil * span + (coil - final_coil) * coil_l / resistance * (1.0 - decay);
    window_coil += charge;
    window_sw += source * span - ron * charge;
    coil = final_coil + (coil - final_coil) * decay;
    node = source - ron * coil;
    time_now += span;
  endtask

  // Advance one step of the node on its own capacitance
  // The body diodes clamp it at vin + drop and at -drop.
  task automatic swing(input real span, input real pull_up, input real pull_down);
    real top, bottom, ramp;
    top = vin + diode_drop(diode_hs, diode_hs_ohm, -coil);
    bottom = -diode_drop(diode_ls, diode_ls_ohm, coil);
    window_sw += node * span;
    window_coil += coil * span;
    coil += (node - output_v - coil * coil_rs) / coil_l * span;
    ramp = node + vin / slew * span * (pull_up - pull_down);
    node += -coil / c_sw * span;
    if (pull_up > 0.0 && node < ramp) node = ramp;
    if (pull_down > 0.0 && node > ramp) node = ramp;
    if (pull_up > 0.0 && node > vin - ron_hs * coil) node = vin - ron_hs * coil;
    if (pull_down > 0.0 && node < -ron_ls * coil) node = -ron_ls * coil;
    if (node > top) node = top;
    if (node < bottom) node = bottom;
    time_now += span;
  endtask

  // Low side off and high side on after a pwm rise
  // Both delays move with the valley current of the last period, between
  // their values at the weak and the strong current. After a pwm low time
  // of short_low or less the rising dead time takes its short value, and
  // from 1.5 short_low on its full one, as a run of model_edges.sp's sixth
  // pulse with 2, 3, 4 and 6 ns showed at typical.
  task automatic rising_edge(input real rise, input real low_time, output real ls_off, output real hs_on);
    real strength, shortness, dead;
    strength = clip((valley_weak - result_valley) / (valley_weak - valley_strong));
    shortness = clip((1.5 * short_low - low_time) / (0.5 * short_low));
    ls_off = rise + ls_off_weak + (ls_off_delay - ls_off_weak) * strength;
    dead = dead_rise_weak + (dead_rise - dead_rise_weak) * strength;
    hs_on = ls_off + dead + (dead_rise_short - dead) * shortness;
  endtask

  function automatic real clip(input real value);
    clip = value < 0.0 ? 0.0 : value > 1.0 ? 1.0 : value;
  endfunction

  task automatic steady(input real duty);
    real on_time, rise, fall, t_ls_off, t_hs_on, t_hs_off, t_ls_on, t_trip;
    real window_end, last_average, span, previous, gain, shortest, hard_share;
    real group_sw, group_coil, last_group;
    integer rise_index, phase, settled, count;
    real hold;

    on_time = duty * period;
    gain = 0.5 * (0.5 * (ron_hs + ron_ls) + coil_rs);

    // start from the last duty's period, or from the load current
    if (result_periods > 0) output_v += (duty - result_duty) * vin;
    else begin
      output_v = duty * vin - iload * (duty * ron_hs + (1.0 - duty) * ron_ls + coil_rs);
      coil = iload;
    end
    result_duty = duty;
    node = -ron_ls * coil;
    time_now = 0.0;
    window_end = period;
    window_sw = 0.0;
    window_coil = 0.0;
    last_average = -1.0;
    group_sw = 0.0;
    group_coil = 0.0;
    last_group = -1.0;
    settled = 0;
    result_periods = -1;
    result_valley = 0.0;
    result_peak = 0.0;

    // phases: 0 low side on, 1 rising dead time, 2 high side on, 3 falling dead time
    rise_index = 0;
    phase = 0;
    rising_edge(0.0, period - on_time, t_ls_off, t_hs_on);
    hard_share = 0.0;
    hold = 0.0;
    t_trip = -1.0;
    t_hs_off = -1.0;
    t_ls_on = -1.0;

    for (count = 0; count < 400 && result_periods < 0; ) begin
      rise = rise_index * period;
      fall = rise + on_time;

      // next event of the present phase
      case (phase)
        0: span = t_ls_off - time_now;
        1: span = t_hs_on - time_now;
        2: begin
          if (t_trip >= 0.0) begin
            t_hs_off = fall + hs_off_delay + stretch_share * (t_trip - t_ls_off);
            shortest = t_hs_on + min_on + (min_on_hard - min_on) * hard_share;
            hold = shortest - t_hs_off;
            if (hold > 0.0) t_hs_off = shortest;
            span = t_hs_off - time_now;
          end else span = step;
        end
        default: span = t_ls_on - time_now;
      endcase
      if (span > window_end - time_now) span = window_end - time_now;
      if (span < 0.0) span = 0.0;

      // advance
      if (phase == 0 && node <= 1e-6 - ron_ls * coil) conduct(0.0, ron_ls, span);
      else if (phase == 2 && node >= vin - ron_hs * coil - 1e-6) conduct(vin, ron_hs, span);
      else begin
        previous = node;
        if (span > step) span = step;
        swing(span, phase == 2, phase == 0);
        if (phase >= 1 && phase <= 2 && t_trip < 0.0 && node >= sense_share * vin) t_trip = time_now;
        if (phase >= 1 && previous < 0.5 * vin && node >= 0.5 * vin)
          result_delay_rise = time_now - span * (node - 0.5 * vin) / (node - previous) - rise;
        if (phase == 3 && previous > 0.5 * vin && node <= 0.5 * vin)
          result_delay_fall = time_now - span * (0.5 * vin - node) / (previous - node) - fall;
        if (phase == 0 && previous > 0.5 * vin && node <= 0.5 * vin)
          result_delay_fall = time_now - span * (0.5 * vin - node) / (previous - node) - fall + period;
      end

      // phase changes
      if (phase == 0 && time_now >= t_ls_off - 1e-18) begin
        phase = 1;
        result_valley = coil;
      end else if (phase == 1 && time_now >= t_hs_on - 1e-18) begin
        phase = 2;
        hard_share = node >= vin ? 0.0 : node <= 0.0 ? 1.0 : (vin - node) / vin;
      end
      else if (phase == 2 && t_hs_off >= 0.0 && time_now >= t_hs_off - 1e-18) begin
        phase = 3;
        result_peak = coil;
        t_ls_on = t_hs_off + dead_fall + (dead_fall_held - dead_fall) * clip(hold / hold_blend);
      end else if (phase == 3 && time_now >= t_ls_on - 1e-18) begin
        phase = 0;
        rise_index += 1;
        rising_edge(rise_index * period, period - on_time, t_ls_off, t_hs_on);
        if (t_ls_off < time_now) begin
          t_hs_on += time_now - t_ls_off;
          t_ls_off = time_now;
        end
        t_trip = -1.0;
        t_hs_off = -1.0;
      end

      // end of a period window
      if (time_now >= window_end - 1e-18) begin
        result_average = window_sw / period;
        output_v += gain * (window_coil / period - iload);
        if (last_average >= 0.0 && magnitude(result_average - last_average) < 2e-5 * vin &&
            magnitude(window_coil / period - iload) < 2e-4)
          settled += 1;
        else settled = 0;
        if (settled >= 3 && count >= 10) result_periods = count + 1;
        last_average = result_average;

        // accept a steady cycle of several periods by its mean over forty
        // Where a weak swing peaks near the sw trip, the trip comes early in
        // some periods and on the hard-switched rise in others, and the
        // sequence repeats without settling period by period.
        group_sw += result_average;
        group_coil += window_coil / period;
        if (count % 40 == 39) begin
          if (result_periods < 0 && count >= 119 && last_group >= 0.0 &&
              magnitude(group_sw / 40.0 - last_group) < 5e-5 * vin && magnitude(group_coil / 40.0 - iload) < 2e-4) begin
            result_average = group_sw / 40.0;
            result_periods = count + 1;
          end
          last_group = group_sw / 40.0;
          group_sw = 0.0;
          group_coil = 0.0;
        end

        window_sw = 0.0;
        window_coil = 0.0;
        window_end += period;
        count += 1;
      end
    end
  endtask

endmodule
