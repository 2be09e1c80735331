// meas: the clk_ref side of a clk_div count (shared by band_search, bw_trim and lock_det,
// one at a time). On start it keeps the window low for `settle` reference cycles (the ring
// settles after a band or vint change), then high for `len` reference cycles, then low, and
// waits for the four-phase handshake of div_cnt: ack (synchronised) must have been seen high
// (the counter cleared and ran) and then low again (the counter has stopped). Only then is
// the count captured through sync_bus, because only then are all its bits known to be
// still; a fixed wait would have to assume a lowest clk_div frequency.
// If ack does not return within TMO_CYC cycles (clk_div stopped or far too slow) the
// measurement ends with tmo = 1 and cnt = 0.
module meas #(
  parameter int W       = 10,        // counter width (div_cnt)
  parameter int TMO_CYC = 64         // 256 ns: ack needs about 3 clk_div + 3 clk_ref periods
) (
  input  logic         clk,          // clk_ref
  input  logic         rst_n,
  input  logic         clr,          // synchronous: abandon any measurement, window low
  input  logic         start,        // one-cycle pulse, ignored while busy
  input  logic [5:0]   settle,       // reference cycles with the window low before counting
  input  logic [8:0]   len,          // reference cycles with the window high (1..256)
  output logic         win,          // to div_cnt (a flop output: no glitch into sync2)
  input  logic         ack_s,        // div_cnt's ack through sync2
  input  logic [W-1:0] cnt_div,      // div_cnt's count, clk_div domain
  output logic         done,         // one-cycle pulse: cnt and tmo are valid
  output logic [W-1:0] cnt,          // clk_div edges in the window (0 on time-out)
  output logic         tmo           // the handshake timed out
);
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CLOSE} st_t;
  st_t        st;
  logic [8:0] t;                     // cycles left in SETTLE and COUNT, time-out in CLOSE
  logic       seen;                  // ack_s was high since the window opened
  logic       load;
  logic [W-1:0] cnt_cap;

  // Capture when the counter has run and stopped.
  assign load = (st == CLOSE) && seen && !ack_s;

  sync_bus #(.W(W)) u_sync_cnt (.clk(clk), .rst_n(rst_n), .load(load), .d(cnt_div),
                                .q(cnt_cap));

  assign cnt = tmo ? '0 : cnt_cap;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st   <= IDLE;
      t    <= '0;
      seen <= 1'b0;
      win  <= 1'b0;
      done <= 1'b0;
      tmo  <= 1'b0;
    end else if (clr) begin
      st   <= IDLE;
      t    <= '0;
      seen <= 1'b0;
      win  <= 1'b0;
      done <= 1'b0;
      tmo  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE: if (start) begin
          seen <= 1'b0;
          if (settle == '0) begin
            win <= 1'b1;
            t   <= len;
            st  <= COUNT;
          end else begin
            t   <= {3'b000, settle};
            st  <= SETTLE;
          end
        end
        SETTLE: begin
          if (t == 9'd1) begin
            win <= 1'b1;
            t   <= len;
            st  <= COUNT;
          end else begin
            t <= t - 1'b1;
          end
        end
        COUNT: begin
          if (ack_s) seen <= 1'b1;
          if (t == 9'd1) begin
            win <= 1'b0;
            t   <= 9'(TMO_CYC);
            st  <= CLOSE;
          end else begin
            t <= t - 1'b1;
          end
        end
        CLOSE: begin
          if (ack_s) seen <= 1'b1;
          if (load) begin
            tmo  <= 1'b0;
            done <= 1'b1;
            st   <= IDLE;
          end else if (t == 9'd1) begin
            tmo  <= 1'b1;
            done <= 1'b1;
            st   <= IDLE;
          end else begin
            t <= t - 1'b1;
          end
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
