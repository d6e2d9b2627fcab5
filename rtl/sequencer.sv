// Wake-up sequencer

module sequencer (
    input  logic clk,
    input  logic en,
    output logic run
);

  logic [2:0] count;

  // Count clk edges and raise run on the seventh
  // The count runs on after release, because run holds itself and a
  // count that stops at six costs four more cells.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count <= 3'd0;
      run   <= 1'b0;
    end else begin
      count <= count + 3'd1;
      if (count == 3'd6) run <= 1'b1;
    end
  end

endmodule
