// lor_det: loss-of-reference detector (Inskew architecture, section Logic; design review
// DR1, DR2, DR15).
// In the clk_ref domain a two-bit counter makes a toggle at f_ref / 4 (each level 8 ns, two
// reference cycles). In the clk_div domain the toggle passes through sync2 and one more
// flop; an edge with no change counts, a change clears the count, and the 16th divided cycle
// in a row with no change sets lor. The reference itself is never sampled: at lock clk_div
// shares its frequency and phase, so a sample of ref would be constant (DR1), whereas the
// toggle changes at least every second clk_div edge at lock (one of any two edges falls
// mid-level, away from the toggle's transitions).
// While searching clk_div runs at about 100 to 600 MHz (the ring's fmin at ss over 18, up
// to its top over 12): an 8 ns level spans at most 4.8 edges at 600 MHz, and the sampled
// toggle, aliased, stays the same for at most 4 edges in a row anywhere from 70 to 700 MHz
// (12 at 65 MHz, where the alias of 62.5 MHz nears zero), so 16 quiet edges mean the
// reference has stopped (high or low). clk_div must stay above about 70 MHz. lor then holds
// from clk_div (ctrl ORs it into hold and masks lock) until this domain is reset: rst_div_n
// falls with the divider reset that seq applies when the clk_ref domain, running again,
// sees the flag. That reset is asynchronous, so the clear lands even though clk_div is
// stopped while the divider is in reset, and it is held as long as seq holds the reset.
module lor_det (
  input  logic clk_ref,
  input  logic rst_ref_n,            // clk_ref domain reset (rst_sync)
  input  logic clk_div,
  input  logic rst_div_n,            // clk_div domain reset: rst_n and the divider reset
  output logic lor                   // clk_div domain flop
);
  localparam logic [4:0] QUIET_N = 5'd16;

  logic [1:0] ph;                    // clk_ref: ph[1] is the toggle, a flop output
  logic       tog_s, tog_d, chg;
  logic [4:0] quiet;                 // clk_div edges in a row with no change

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) ph <= '0;
    else            ph <= ph + 1'b1;
  end

  sync2 u_sync_tog (.clk(clk_div), .rst_n(rst_div_n), .d(ph[1]), .q(tog_s));

  assign chg = tog_s ^ tog_d;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      tog_d <= 1'b0;
      quiet <= '0;
      lor   <= 1'b0;
    end else begin
      tog_d <= tog_s;
      if (chg)                  quiet <= '0;
      else if (quiet != QUIET_N) quiet <= quiet + 1'b1;
      if (!chg && quiet == QUIET_N - 5'd1) lor <= 1'b1;
    end
  end
endmodule
