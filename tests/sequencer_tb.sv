// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real period = 20.0;
  localparam real pwm_high = 0.3 * period;
  localparam int release_edge = 7;
  localparam int episodes = 60;
  localparam int failures_shown = 20;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pwm = 1'b0;
  logic run;
  logic high_on;
  logic low_on;
  real sw;

  int seed = 11;
  int checks = 0;
  int failures = 0;
  int releases_expected = 0;
  int releases_seen = 0;
  bit released_last = 1'b0;
  int high_side_pulses = 0;
  int low_side_pulses = 0;

  // clk rising edges since en rose, -1 while en is low
  int edges = -1;
  realtime en_rise_time;
  realtime en_fall_time;
  realtime seventh_edge_time;
  realtime run_fall_time = -1.0;

  sequencer dut (
      .clk(clk),
      .en (en),
      .run(run)
  );

  samdriv_model model (
      .pwm(pwm),
      .run(run),
      .high_on(high_on),
      .low_on(low_on),
      .sw(sw)
  );

  // 50 MHz clock, first rising edge at 10 ns
  always #(period / 2) clk = ~clk;

  // pwm at 30% duty, rising with clk
  always @(posedge clk) begin
    pwm <= 1'b1;
    #(pwm_high) pwm <= 1'b0;
  end

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures == failures_shown + 1) $display("sequencer_tb: further failures are counted, not shown");
      if (failures <= failures_shown)
        $display("sequencer_tb: FAIL at %0.3f ns: %s (en %b, edges %0d, run %b, high_on %b, low_on %b)",
                 $realtime, what, en, edges, run, high_on, low_on);
    end
  endtask

  // Count edges and check run 1 ps after each, once the edge's updates are done
  always @(posedge clk) begin
    int edge_number;
    if (en === 1'b1) begin
      edges++;
      edge_number = edges;
      if (edge_number == release_edge) seventh_edge_time = $realtime;
      #0.001;
      if (en === 1'b1) begin
        check(run === (edge_number >= release_edge),
              $sformatf("run is %b after clk edge %0d since en rose", run, edge_number));
        if (edge_number < release_edge)
          check(high_on === 1'b0 && low_on === 1'b0,
                $sformatf("a switch is on after clk edge %0d since en rose", edge_number));
      end
    end
  end

  always @(posedge en) begin
    edges = 0;
    en_rise_time = $realtime;
    check(run === 1'b0, "run is high as en rises");
    check(high_on === 1'b0 && low_on === 1'b0, "a switch is on as en rises");
  end

  // Check that run falls with en, in the same time step
  always @(negedge en) begin
    logic was_running;
    was_running = run;
    edges = -1;
    en_fall_time = $realtime;
    #0.001;
    check(run === 1'b0, "run is still high 1 ps after en fell");
    if (was_running === 1'b1)
      check(run_fall_time == en_fall_time, "run did not fall in the time step where en fell");
  end

  // Check every run edge against en and the seventh clk edge
  always @(posedge run) begin
    releases_seen++;
    check(en === 1'b1 && edges == release_edge && $realtime == seventh_edge_time,
          $sformatf("run rose with %0d clk edges since en rose, not on edge %0d", edges, release_edge));
    check($realtime - en_rise_time > 6 * period && $realtime - en_rise_time < 7 * period,
          $sformatf("run rose %0.3f ns after en, outside six to seven clocks", $realtime - en_rise_time));
  end

  always @(negedge run) begin
    run_fall_time = $realtime;
    check(en === 1'b0, "run fell while en was high");
  end

  // Switches must stay off from en rising to the release edge
  always @(posedge high_on or posedge low_on) begin
    if (en === 1'b1 && edges < release_edge)
      check(1'b0, "a switch turned on before the release edge");
  end

  always @(posedge high_on) high_side_pulses++;
  always @(posedge low_on) low_side_pulses++;

  // Raise en after low_ps at its own phase, hold it for high_edges clk edges, drop it
  task automatic episode(input int low_ps, input int high_edges);
    int phase_ps;
    int to_edge_ps;
    int fall_ps;
    #(low_ps / 1000.0);

    // Keep en at least 3 ps away from a clk rising edge
    phase_ps = (int'($realtime * 1000.0) - 10000) % 20000;
    if (phase_ps < 3) #((3 - phase_ps) / 1000.0);
    if (phase_ps > 19997) #((20003 - phase_ps) / 1000.0);
    en = 1'b1;
    if (high_edges >= release_edge) releases_expected++;

    if (high_edges == 0) begin
      to_edge_ps = 20000 - (int'($realtime * 1000.0) - 10000) % 20000;
      fall_ps = $urandom_range(to_edge_ps - 2, 1);
    end else begin
      repeat (high_edges) @(posedge clk);
      fall_ps = $urandom_range(19997, 3);
    end
    #(fall_ps / 1000.0);
    en = 1'b0;
    released_last = high_edges >= release_edge;
  endtask

  // Pick a low time of at least 10 ns after a release, so that the model's switches are off again
  function automatic int low_time_ps(input bit released);
    if (released) return $urandom_range(60000, 10000);
    return $urandom_range(60000, 1);
  endfunction

  initial begin
    int kind;
    int high_edges;
    int restart_edges;
    int short_pulses;
    int dropped;
    int full;
    int state;
    void'($value$plusargs("seed=%d", seed));
    $display("sequencer_tb: seed %0d, %0d episodes, clk %0.1f ns, pwm duty 30%%", seed, episodes, period);
    state = seed;
    void'($urandom(state));
    short_pulses = 0;
    dropped = 0;
    full = 0;

    // Let the model settle with en low
    #50;

    // Cover the release boundary first, then a count dropped at three edges and restarted
    $display("sequencer_tb: en held for 6 clk edges, then 7, then a restart");
    episode(3100, 6);
    episode(10000, 7);
    episode(25000, 3);
    episode(700, 9);

    $display("sequencer_tb: random episodes");
    for (int index = 0; index < episodes; index++) begin
      kind = $urandom_range(2, 0);
      case (kind)
        // Short pulse, under six clocks
        0: begin
          high_edges = $urandom_range(5, 0);
          short_pulses++;
        end
        // Dropped inside the count and raised again soon
        1: begin
          high_edges = $urandom_range(6, 1);
          dropped++;
        end
        // Full count and release
        default: begin
          high_edges = $urandom_range(14, release_edge);
          full++;
        end
      endcase
      episode(low_time_ps(released_last), high_edges);

      // Raise en again within 3 ns of a dropped count
      if (kind == 1) begin
        restart_edges = $urandom_range(14, release_edge);
        episode($urandom_range(3000, 1), restart_edges);
      end
    end
    $display("sequencer_tb: %0d short pulses, %0d dropped counts, %0d full counts", short_pulses, dropped, full);

    // Check the count of releases, of which there must be some
    #100;
    $display("sequencer_tb: %0d releases, the high side turned on %0d times and the low side %0d times",
             releases_seen, high_side_pulses, low_side_pulses);
    check(releases_expected > 0 && releases_seen == releases_expected,
          $sformatf("run rose %0d times, expected %0d", releases_seen, releases_expected));

    if (checks == 0) begin
      failures++;
      $display("sequencer_tb: FAIL: no check was made");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer_tb: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
