// Sequencer reset test from power-up

`timescale 1ns / 1ps

module sequencer_reset;

  localparam real period = 20.0;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic run;

  bit reset_done = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;

  sequencer dut (
      .clk(clk),
      .en (en),
      .run(run)
  );

  always #(period / 2) clk = ~clk;

  task automatic sample(input string where);
    samples++;
    if ($isunknown(run)) begin
      unknown_outputs++;
      $display("sequencer_reset: run is %b at %0.3f ns, %s", run, $realtime, where);
    end
  endtask

  // Sample run 1 ps after every clk and en edge once reset has been applied
  always @(clk) begin
    #0.001;
    if (reset_done) sample("after a clk edge");
  end

  always @(en) begin
    #0.001;
    if (reset_done) sample("after an en edge");
  end

  initial begin
    $display("sequencer_reset: power-up with en unknown, clk running");

    // The registers hold no initial value, so run is unknown until reset
    #45;
    if (!$isunknown(run))
      $fatal(1, "sequencer_reset: run is %b before reset, so the registers did not start unknown", run);

    // Reset by en low, then release three times
    $display("sequencer_reset: en low at %0.3f ns", $realtime);
    en = 1'b0;
    reset_done = 1'b1;
    #103.7;
    for (int cycle = 0; cycle < 3; cycle++) begin
      $display("sequencer_reset: en high at %0.3f ns", $realtime);
      en = 1'b1;
      #(12 * period + 4.3 * cycle);
      en = 1'b0;
      #(3 * period + 7.1);
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (samples == 0) $fatal(1, "sequencer_reset: run was never sampled");
    if (unknown_outputs != 0) $fatal(1, "sequencer_reset: run was unknown in %0d of %0d samples", unknown_outputs, samples);
    $finish;
  end

endmodule
