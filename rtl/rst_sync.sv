// rst_sync: reset synchroniser. arst_n low resets the domain at once, without a clock;
// its release reaches the domain two clk edges later, on a clk edge, so no flop of the
// domain leaves reset near a clock edge. If clk is stopped the domain stays in reset.
module rst_sync (
  input  logic clk,
  input  logic arst_n,               // asynchronous, active low
  output logic rst_n                 // asserted with arst_n, released synchronously to clk
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
  end
endmodule
