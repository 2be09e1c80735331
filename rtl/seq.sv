// seq: the start-up sequencer (Inskew architecture, section Logic; design review DR2, DR8,
// L4). States, as read back in STATUS.state:
//   0 BIAS    divider (and PFD) reset, preset at vmid, hold, pump off; 64 cycles for the
//             bias and vint to settle. N is passed to the divider here, while it is reset.
//   1 SEARCH  band_search (preset at vmid, hold, pump off)
//   2 TRIM    bw_trim (preset at vlo, then vhi, then vmid)
//   3 CLOSE   preset off, hold off, pump on: the loop pulls in from vint = vmid while
//             lock_det watches; lock -> LOCKED, no lock in LOCK_TMO cycles -> BIAS
//   4 LOCKED  lock high; lost lock (2 bad windows) -> BIAS and a fresh search (L4)
//   5 OPEN    open_loop set: preset at vmid, hold, pump off, divider running at the chosen
//             band and code; clearing open_loop closes the loop (CLOSE)
// From any state: start (restart bit or a write of N, DR8) -> BIAS; and, outside BIAS, the
// synchronised loss-of-reference flag -> BIAS (DR2). In BIAS the divider reset clears
// lor_det asynchronously, and BIAS is left only once the synchronised flag has gone low,
// so the acknowledge can neither be lost nor fire twice.
// band_ovr and code_ovr are sampled during BIAS: a set override skips the search or the
// trim for that run, and the override registers then drive band or code directly.
// Every output to the analog top is a flop loaded from the next state, so none can glitch.
module seq #(
  parameter int BIAS_CYC = 64,
  parameter int LOCK_TMO = 4096      // 16 us: pull-in (<= 300 cycles) and 5 windows fit 8x
) (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,
  input  logic       start,          // from regs
  input  logic       lor_s,          // lor through sync2
  input  logic       band_ovr,
  input  logic       code_ovr,
  input  logic       open_loop,
  input  logic [2:0] band_ovr_val,
  input  logic [3:0] code_ovr_val,
  input  logic [4:0] n_val,
  // sub-blocks
  output logic       bs_clr,
  output logic       bs_go,
  input  logic       bs_done,
  input  logic [2:0] bs_band,
  output logic       bt_clr,
  output logic       bt_go,
  input  logic       bt_done,
  input  logic [3:0] bt_code,
  input  logic [1:0] bt_vsel,
  output logic       ld_en,
  input  logic       ld_lock,
  input  logic       ld_lost,
  output logic [1:0] m_owner,        // meas owner: 0 none, 1 band_search, 2 bw_trim, 3 lock_det
  output logic [2:0] state,          // for STATUS
  // to the analog top (registered)
  output logic [2:0] band,
  output logic [3:0] code,
  output logic [4:0] n,
  output logic       div_rstb,
  output logic       cp_en,
  output logic       hold,
  output logic       preset,
  output logic [1:0] vsel,
  output logic       lock,
  // event pulses to regs
  output logic       ev_lor,
  output logic       ev_lost,
  output logic       ev_lock_tmo
);
  localparam logic [2:0] S_BIAS   = 3'd0;
  localparam logic [2:0] S_SEARCH = 3'd1;
  localparam logic [2:0] S_TRIM   = 3'd2;
  localparam logic [2:0] S_CLOSE  = 3'd3;
  localparam logic [2:0] S_LOCKED = 3'd4;
  localparam logic [2:0] S_OPEN   = 3'd5;

  logic [2:0]  st, st_n;
  logic [12:0] tmr;                  // BIAS wait, then CLOSE time-out
  logic        tmr_clr;
  logic        band_ovr_q, code_ovr_q;
  logic        lor_hit;
  logic        bias_done, lock_tmo;

  assign state     = st;
  assign lor_hit   = lor_s && (st != S_BIAS);
  assign bias_done = (tmr >= 13'(BIAS_CYC - 1)) && !lor_s;
  assign lock_tmo  = (tmr >= 13'(LOCK_TMO - 1));

  // Where to go when the loop may close.
  function automatic logic [2:0] after_trim(input logic ol);
    after_trim = ol ? S_OPEN : S_CLOSE;
  endfunction

  always_comb begin
    st_n = st;
    if (start || lor_hit) begin
      st_n = S_BIAS;
    end else begin
      case (st)
        S_BIAS:   if (bias_done) begin
                    if (!band_ovr)     st_n = S_SEARCH;
                    else if (!code_ovr) st_n = S_TRIM;
                    else               st_n = after_trim(open_loop);
                  end
        S_SEARCH: if (bs_done) st_n = code_ovr_q ? after_trim(open_loop) : S_TRIM;
        S_TRIM:   if (bt_done) st_n = after_trim(open_loop);
        S_CLOSE:  if (ld_lock) st_n = S_LOCKED;
                  else if (lock_tmo) st_n = S_BIAS;
        S_LOCKED: if (ld_lost) st_n = S_BIAS;
        S_OPEN:   if (!open_loop) st_n = S_CLOSE;
        default:  st_n = S_BIAS;
      endcase
    end
  end

  // The timer restarts on every change of state and on every start.
  assign tmr_clr = (st_n != st) || start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= S_BIAS;
      tmr         <= '0;
      band_ovr_q  <= 1'b0;
      code_ovr_q  <= 1'b0;
      bs_go       <= 1'b0;
      bt_go       <= 1'b0;
      ev_lor      <= 1'b0;
      ev_lost     <= 1'b0;
      ev_lock_tmo <= 1'b0;
    end else begin
      st  <= st_n;
      tmr <= tmr_clr ? '0 : ((tmr == '1) ? tmr : tmr + 1'b1);
      if (st == S_BIAS) begin
        band_ovr_q <= band_ovr;
        code_ovr_q <= code_ovr;
      end
      bs_go       <= (st_n == S_SEARCH) && (st != S_SEARCH);
      bt_go       <= (st_n == S_TRIM) && (st != S_TRIM);
      ev_lor      <= lor_hit;
      ev_lost     <= (st == S_LOCKED) && ld_lost && !start && !lor_hit;
      ev_lock_tmo <= (st == S_CLOSE) && !ld_lock && lock_tmo && !start && !lor_hit;
    end
  end

  assign bs_clr  = (st == S_BIAS);
  assign bt_clr  = (st == S_BIAS);
  assign ld_en   = (st == S_CLOSE) || (st == S_LOCKED);
  always_comb begin
    case (st)
      S_SEARCH:         m_owner = 2'd1;
      S_TRIM:           m_owner = 2'd2;
      S_CLOSE, S_LOCKED: m_owner = 2'd3;
      default:          m_owner = 2'd0;
    endcase
  end

  // Outputs to the analog top, each a flop loaded from the next state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= 3'd4;
      code     <= 4'd8;
      n        <= 5'd16;
      div_rstb <= 1'b0;
      cp_en    <= 1'b0;
      hold     <= 1'b1;
      preset   <= 1'b1;
      vsel     <= 2'b00;
      lock     <= 1'b0;
    end else begin
      // band_ovr_q and code_ovr_q follow the registers while in BIAS, so in BIAS the
      // outputs already show the values the run will start with.
      band     <= band_ovr_q ? band_ovr_val : bs_band;
      code     <= code_ovr_q ? code_ovr_val : bt_code;
      // N reaches the divider only while it is held in reset (DR8): loaded in BIAS, never
      // on the edge that leaves BIAS (that edge releases div_rstb).
      if (st == S_BIAS && st_n == S_BIAS) n <= n_val;
      div_rstb <= (st_n != S_BIAS);
      cp_en    <= (st_n == S_CLOSE) || (st_n == S_LOCKED);
      hold     <= !((st_n == S_CLOSE) || (st_n == S_LOCKED));
      preset   <= !((st_n == S_CLOSE) || (st_n == S_LOCKED));
      vsel     <= (st_n == S_TRIM) ? bt_vsel : 2'b00;
      lock     <= (st_n == S_LOCKED);
    end
  end
endmodule
