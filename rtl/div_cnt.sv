// div_cnt: the divided-clock counter, the only counting logic on clk_div.
// The count window win is a level made by meas in the clk_ref domain; it enters this domain
// through sync2, so every count starts and stops on a clk_div edge. The counter clears on
// the first clk_div edge of the synchronised window and then counts every clk_div edge
// while the synchronised window is high; cnt is the number of such edges, saturating.
// ack is the synchronised window one clk_div edge later: it rises on the edge that clears
// the counter and falls on the first edge after which the counter no longer changes, so
// once meas sees ack low (through sync2) after dropping win, cnt has been still for at
// least one clk_div period plus the synchroniser's delay, and is captured whole (sync_bus).
//
// Width: 10 bits. The band search counts 128 reference cycles (up to 307 at a 600 MHz
// clk_div, the most the ring gives through the divider while searching); the trim counts
// 256 reference cycles at vhi (up to 614 at 600 MHz), which 9 bits cannot hold.
module div_cnt #(
  parameter int W = 10
) (
  input  logic         clk_div,
  input  logic         rst_div_n,    // from rst_sync on clk_div: low while the divider is reset
  input  logic         win,          // count window, a flop output in the clk_ref domain
  output logic [W-1:0] cnt,          // read in clk_ref only through sync_bus, after ack falls
  output logic         ack           // to clk_ref through sync2
);
  logic win_s;

  sync2 u_sync_win (.clk(clk_div), .rst_n(rst_div_n), .d(win), .q(win_s));

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      ack <= 1'b0;
      cnt <= '0;
    end else begin
      ack <= win_s;
      if (win_s && !ack)           cnt <= {{(W-1){1'b0}}, 1'b1};  // first edge of the window
      else if (win_s && cnt != '1) cnt <= cnt + 1'b1;
    end
  end
endmodule
