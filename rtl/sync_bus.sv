// sync_bus: a multi-bit value into the clock domain of clk by qualified capture.
// d comes from another clock domain and is not passed through flops bit by bit (its bits
// could be caught from different moments). Instead the sender's handshake guarantees that d
// has stopped changing before load, itself synchronised through sync2, goes high; every bit
// of d has then been stable for at least one clk period, so the capture is clean.
module sync_bus #(
  parameter int W = 10
) (
  input  logic         clk,
  input  logic         rst_n,        // asynchronous, active low
  input  logic         load,         // synchronous to clk: d is stable (by handshake)
  input  logic [W-1:0] d,            // from another clock domain
  output logic [W-1:0] q
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    q <= '0;
    else if (load) q <= d;
  end
endmodule
