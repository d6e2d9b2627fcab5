// Samdriv model sweep against duty

`timescale 1ns / 1fs

module model_sweep;

  logic pwm = 1'b0;
  logic run = 1'b1;
  logic high_on, low_on;
  real sw;
  integer from_percent, to_percent, percent, failures;

  // The bench writes the instance with every parameter of the corner.
  `include "model_instance.svh"

  initial begin
    failures = 0;
    if (!$value$plusargs("from=%d", from_percent) || !$value$plusargs("to=%d", to_percent)) begin
      $display("Error: model_sweep: +from and +to are required");
      $fatal(1);
    end

    // Settle each duty and print its period
    for (percent = from_percent; percent <= to_percent; percent += 1) begin
      model.steady(percent / 100.0);
      if (model.result_periods < 0) begin
        $display("Error: model_sweep: %0d%% duty did not settle", percent);
        failures += 1;
      end else
        $display("model_sweep duty=%0d average_v=%.6f delay_rise_ns=%.4f delay_fall_ns=%.4f valley_ma=%.2f peak_a=%.4f periods=%0d",
                 percent, model.result_average, model.result_delay_rise * 1e9, model.result_delay_fall * 1e9,
                 model.result_valley * 1e3, model.result_peak, model.result_periods);
    end
    if (failures > 0) $fatal(1);
    $finish;
  end

endmodule
