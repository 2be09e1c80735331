// band_search: picks the ring's band at vint = vmid (preset on, vsel = 00; Inskew
// architecture, section Logic; design review DR3).
// Each trial band is counted after 16 settle cycles over 128 reference cycles. A count of
// at least 128 clk_div edges means the ring at that band runs at or above N x f_ref; band
// code up = slower, so the search keeps that band's bit set (the slower half is nearer).
// The 3-step binary search ends at b*, the slowest band at or above the target. Its last
// trial was either b* itself (kept) or b* + 1 (dropped); one more count, of the other band
// of that pair, gives both sides of the target, and the band whose count is nearer 128 wins.
// On a tie the slower band wins: vint then moves up from vmid, away from the flat part of
// the tuning curve below 0.25 V (architecture, section Range and drift). If b* = 7 was
// kept there is no slower band and 7 is taken without a fourth count.
module band_search (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,
  input  logic       clr,            // synchronous: back to idle, band 4
  input  logic       go,             // one-cycle pulse: search
  output logic       m_start,        // to meas (settle 16, len 128)
  input  logic       m_done,
  input  logic [9:0] m_cnt,
  input  logic       m_tmo,          // a count that timed out is taken as 0 (ring too slow)
  output logic [2:0] band,           // trial band while searching, then the result
  output logic       done            // one-cycle pulse: band is the result
);
  localparam logic [9:0] TARGET = 10'd128;

  typedef enum logic [2:0] {IDLE, APPLY, WAIT, NB_APPLY, NB_WAIT} st_t;
  st_t        st;
  logic [2:0] res;                   // bits kept so far
  logic [2:0] bitm;                  // the bit under trial (one-hot)
  logic [2:0] last_b;                // last binary-search trial
  logic [9:0] last_c;                // and its count
  logic [9:0] c;                     // this count (0 on a time-out)
  logic       keep;                  // this trial band runs at or above the target
  logic [2:0] res_n;
  logic [9:0] dist_c, dist_last;

  function automatic logic [9:0] dist128(input logic [9:0] x);
    dist128 = (x >= TARGET) ? (x - TARGET) : (TARGET - x);
  endfunction

  assign c         = m_tmo ? 10'd0 : m_cnt;
  assign keep      = (c >= TARGET);
  assign res_n     = keep ? (res | bitm) : res;
  assign dist_c    = dist128(c);
  assign dist_last = dist128(last_c);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= IDLE;
      res     <= '0;
      bitm    <= 3'b100;
      last_b  <= '0;
      last_c  <= '0;
      band    <= 3'd4;
      m_start <= 1'b0;
      done    <= 1'b0;
    end else if (clr) begin
      st      <= IDLE;
      res     <= '0;
      bitm    <= 3'b100;
      last_b  <= '0;
      last_c  <= '0;
      band    <= 3'd4;
      m_start <= 1'b0;
      done    <= 1'b0;
    end else begin
      m_start <= 1'b0;
      done    <= 1'b0;
      case (st)
        IDLE: if (go) begin
          res  <= '0;
          bitm <= 3'b100;
          band <= 3'b100;
          st   <= APPLY;
        end
        // band changed on the last edge; ctrl's output flop passes it on at this edge, and
        // meas starts its 16 settle cycles one edge later.
        APPLY: begin
          m_start <= 1'b1;
          st      <= WAIT;
        end
        WAIT: if (m_done) begin
          res    <= res_n;
          last_b <= band;
          last_c <= c;
          if (bitm == 3'b001) begin
            if (keep && band == 3'd7) begin
              done <= 1'b1;                  // b* = 7: no slower neighbour
              st   <= IDLE;
            end else begin
              band <= keep ? band + 3'd1 : band - 3'd1;
              st   <= NB_APPLY;
            end
          end else begin
            bitm <= bitm >> 1;
            band <= res_n | (bitm >> 1);
            st   <= APPLY;
          end
        end
        NB_APPLY: begin
          m_start <= 1'b1;
          st      <= NB_WAIT;
        end
        NB_WAIT: if (m_done) begin
          if (dist_c < dist_last)      band <= band;
          else if (dist_last < dist_c) band <= last_b;
          else                         band <= (band > last_b) ? band : last_b;
          done <= 1'b1;
          st   <= IDLE;
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
