// bw_trim: sets the pump code from the chosen band's tuning gain (Inskew architecture,
// sections Budgets and Logic; design review DR4, DR13).
// With preset on, vint is tied to vlo (vsel = 01), 32 settle cycles, 256 counted cycles;
// then to vhi (vsel = 10), the same; then back to vmid (vsel = 00) for 32 cycles, so the
// loop closes with vint leaving from vmid. D = count(vhi) - count(vlo) is the ring's gain
// over V_D = vhi - vlo in clk_div cycles per 256 reference cycles; it goes as KVCO_I / N,
// and so must the pump current, so the code is k = the number of thresholds TH[j] that D is
// below (rtl/trim_table.svh, generated from the trim target D_T by rtl/gen_trim_table.py).
// D saturates at 255 (its register). D <= 0, a timed-out count or a count at the counter's
// top is an error: err pulses, D is taken as 0 (the table then gives code 15).
module bw_trim (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,
  input  logic       clr,            // synchronous: idle, vsel 00, code 8, D 0
  input  logic       go,             // one-cycle pulse: trim
  output logic       m_start,        // to meas (settle 32, len 256)
  input  logic       m_done,
  input  logic [9:0] m_cnt,
  input  logic       m_tmo,
  output logic [1:0] vsel,           // 00 vmid, 01 vlo, 10 vhi
  output logic [3:0] code,           // pump code chosen
  output logic [7:0] d,              // D, saturated to 0..255
  output logic       done,           // one-cycle pulse: code and d are valid
  output logic       err             // one-cycle pulse with done: the trim could not measure
);
`include "trim_table.svh"

  localparam logic [1:0] VSEL_MID = 2'b00;
  localparam logic [1:0] VSEL_LO  = 2'b01;
  localparam logic [1:0] VSEL_HI  = 2'b10;
  localparam logic [5:0] BACK_CYC = 6'd32;   // vint back to vmid through the preset switch
  localparam logic [3:0] CODE_RST = 4'd8;    // a mid code until the first trim

  typedef enum logic [2:0] {IDLE, LO_APPLY, LO_WAIT, HI_APPLY, HI_WAIT, BACK} st_t;
  st_t         st;
  logic [9:0]  c_lo;
  logic        bad_lo;
  logic [5:0]  t;
  logic [10:0] diff;                 // c_hi - c_lo, two's complement
  logic        bad;
  logic        bad_q;                // bad, held through BACK
  logic [7:0]  d_sat;
  logic [3:0]  k;

  // D from this (vhi) count and the stored vlo count.
  assign diff  = {1'b0, m_cnt} - {1'b0, c_lo};
  assign bad   = bad_lo || m_tmo || (m_cnt == 10'h3ff) || diff[10] || (diff == 11'd0);
  assign d_sat = bad ? 8'd0 : ((diff > 11'd255) ? 8'd255 : diff[7:0]);

  // k = number of thresholds above D.
  always_comb begin
    k = 4'd0;
    for (int j = 0; j < 15; j++) begin
      if (d_sat < TRIM_TH[8*j +: 8]) k = k + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= IDLE;
      c_lo    <= '0;
      bad_lo  <= 1'b0;
      t       <= '0;
      bad_q   <= 1'b0;
      vsel    <= VSEL_MID;
      code    <= CODE_RST;
      d       <= '0;
      m_start <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
    end else if (clr) begin
      st      <= IDLE;
      c_lo    <= '0;
      bad_lo  <= 1'b0;
      t       <= '0;
      bad_q   <= 1'b0;
      vsel    <= VSEL_MID;
      code    <= CODE_RST;
      d       <= '0;
      m_start <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
    end else begin
      m_start <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
      case (st)
        IDLE: if (go) begin
          vsel <= VSEL_LO;
          st   <= LO_APPLY;
        end
        // vsel changed on the last edge; ctrl's output flop passes it on at this edge, and
        // meas starts its 32 settle cycles one edge later.
        LO_APPLY: begin
          m_start <= 1'b1;
          st      <= LO_WAIT;
        end
        LO_WAIT: if (m_done) begin
          c_lo   <= m_cnt;
          bad_lo <= m_tmo || (m_cnt == 10'h3ff);
          vsel   <= VSEL_HI;
          st     <= HI_APPLY;
        end
        HI_APPLY: begin
          m_start <= 1'b1;
          st      <= HI_WAIT;
        end
        HI_WAIT: if (m_done) begin
          d    <= d_sat;
          code <= k;
          bad_q <= bad;
          vsel <= VSEL_MID;
          t    <= BACK_CYC;
          st   <= BACK;
        end
        BACK: begin
          if (t == 6'd1) begin
            done <= 1'b1;
            err  <= bad_q;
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
