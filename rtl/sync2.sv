// sync2: a one-bit level into the clock domain of clk through two flops.
// The first flop may go metastable; the second gives it a whole clk period to resolve.
// Use only for levels that hold for at least one destination period plus a flop setup,
// or for handshake signals whose sender waits for the answer.
module sync2 #(
  parameter logic RST_VAL = 1'b0     // value of both flops while rst_n is low
) (
  input  logic clk,
  input  logic rst_n,                // asynchronous, active low, from this domain's rst_sync
  input  logic d,                    // asynchronous to clk
  output logic q                     // d, two to three clk edges later
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RST_VAL;
      q    <= RST_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
