// ctrl: Inskew's control logic, the top (Inskew architecture, section "Logic
// (SystemVerilog, rtl/, one module a file; ctrl.sv the top)"; ports and registers in
// docs/interfaces.md, section "Logic: ctrl").
//
// Clock domains:
//   clk_ref (250 MHz reference): rst_sync, regs, seq, band_search, bw_trim, lock_det, meas,
//     the toggle of lor_det, and the synchronisers of early, late, lor and the count ack.
//   clk_div (the divider's output fb; up to 600 MHz while searching, stopped while the
//     divider is reset): div_cnt and the watcher of lor_det, reset by rst_n or by the divider
//     reset (div_rstb = 0) through their own rst_sync.
// Crossings, each through a named synchroniser:
//   early, late (asynchronous)     -> clk_ref : sync2
//   count window win  clk_ref      -> clk_div : sync2 (in div_cnt)
//   count ack         clk_div      -> clk_ref : sync2; the count itself: sync_bus (in meas)
//   toggle            clk_ref      -> clk_div : sync2 (in lor_det)
//   lor               clk_div      -> clk_ref : sync2 (for seq and STATUS)
//   rst_n                          -> each domain : rst_sync
// Three outputs combine the domains on purpose, so that a lost reference acts at once from
// the clock that still runs (design review DR2, R3-5): hold = hold from seq OR lor,
// cp_en = cp_en from seq AND NOT lor (the pump's en pin: seq's flop alone stays 1 in LOCKED
// while clk_ref is stopped), and lock = lock from seq AND NOT lor.
module ctrl (
  input  logic       clk_ref,        // reference, 250 MHz
  input  logic       clk_div,        // divider output fb
  input  logic       rst_n,          // asynchronous, active low
  input  logic       early,          // lockwin flags, asynchronous to clk_ref
  input  logic       late,
  input  logic [2:0] addr,           // register bus, synchronous to clk_ref
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [2:0] band,           // 0 fastest .. 7 slowest
  output logic [3:0] code,           // pump current I0 x 1.149^code
  output logic [4:0] n,              // divide ratio 12..18
  output logic       div_rstb,       // 0 holds the divider and the PFD in reset
  output logic       cp_en,          // 1 = pump on; 0 from clk_div on a lost reference
  output logic       hold,           // 1 = both Gm windows shut, SW1 open (cp_en stops the pump)
  output logic       preset,         // 1 = vint tied to vsel's level, vprop and vx to vref
  output logic [1:0] vsel,           // 00 vmid, 01 vlo, 10 vhi
  output logic       lock,
  output logic       lor
);
  // ---- resets
  logic rst_ref_n, rst_div_n, div_arst_n;
  logic div_rstb_q;

  rst_sync u_rst_ref (.clk(clk_ref), .arst_n(rst_n), .rst_n(rst_ref_n));

  // The clk_div domain is reset by the pin and by the divider reset, both asynchronously:
  // clk_div stops while the divider is reset, so no clock may be needed to clear it.
  // div_rstb_q is a flop output (no glitch); it falls with rst_n (via rst_ref_n), so the AND
  // cannot pulse while rst_n rises.
  assign div_arst_n = rst_n & div_rstb_q;
  rst_sync u_rst_div (.clk(clk_div), .arst_n(div_arst_n), .rst_n(rst_div_n));

  // ---- synchronisers into clk_ref
  logic early_s, late_s, lor_q, lor_s, ack, ack_s;

  sync2 u_sync_early (.clk(clk_ref), .rst_n(rst_ref_n), .d(early), .q(early_s));
  sync2 u_sync_late  (.clk(clk_ref), .rst_n(rst_ref_n), .d(late),  .q(late_s));
  sync2 u_sync_lor   (.clk(clk_ref), .rst_n(rst_ref_n), .d(lor_q), .q(lor_s));
  sync2 u_sync_ack   (.clk(clk_ref), .rst_n(rst_ref_n), .d(ack),   .q(ack_s));

  // ---- clk_div domain
  logic       win;
  logic [9:0] cnt_div;

  div_cnt #(.W(10)) u_div_cnt (.clk_div(clk_div), .rst_div_n(rst_div_n), .win(win),
                               .cnt(cnt_div), .ack(ack));

  lor_det u_lor_det (.clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div),
                     .rst_div_n(rst_div_n), .lor(lor_q));

  // ---- registers
  logic [4:0] n_val;
  logic [2:0] band_ovr_val;
  logic [3:0] code_ovr_val;
  logic       band_ovr, code_ovr, open_loop, start;
  logic [2:0] state;
  logic       lock_q;
  logic [7:0] trim_d;
  logic       ev_trim_err, ev_cnt_tmo, ev_lock_tmo, ev_lor, ev_lost;

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .n_val(n_val), .band_ovr_val(band_ovr_val), .code_ovr_val(code_ovr_val),
    .band_ovr(band_ovr), .code_ovr(code_ovr), .open_loop(open_loop), .start(start),
    .lock(lock_q && !lor_s), .lor(lor_s), .state(state), .band(band), .code(code),
    .trim_d(trim_d), .ev_trim_err(ev_trim_err), .ev_cnt_tmo(ev_cnt_tmo),
    .ev_lock_tmo(ev_lock_tmo), .ev_lor(ev_lor), .ev_lost(ev_lost));

  // ---- count measurement, shared by band_search, bw_trim and lock_det
  logic [1:0] m_owner;
  logic       m_clr, m_start, m_done, m_tmo;
  logic [5:0] m_settle;
  logic [8:0] m_len;
  logic [9:0] m_cnt;
  logic       bs_m_start, bt_m_start, ld_m_start;

  always_comb begin
    case (m_owner)
      2'd1:    begin m_start = bs_m_start; m_settle = 6'd16; m_len = 9'd128; end
      2'd2:    begin m_start = bt_m_start; m_settle = 6'd32; m_len = 9'd256; end
      2'd3:    begin m_start = ld_m_start; m_settle = 6'd0;  m_len = 9'd32;  end
      default: begin m_start = 1'b0;       m_settle = 6'd0;  m_len = 9'd32;  end
    endcase
  end
  assign m_clr = (m_owner == 2'd0);

  meas #(.W(10), .TMO_CYC(64)) u_meas (
    .clk(clk_ref), .rst_n(rst_ref_n), .clr(m_clr), .start(m_start), .settle(m_settle),
    .len(m_len), .win(win), .ack_s(ack_s), .cnt_div(cnt_div), .done(m_done), .cnt(m_cnt),
    .tmo(m_tmo));

  assign ev_cnt_tmo = m_done && m_tmo;

  // ---- search, trim, lock
  logic       bs_clr, bs_go, bs_done;
  logic [2:0] bs_band;
  logic       bt_clr, bt_go, bt_done;
  logic [3:0] bt_code;
  logic [1:0] bt_vsel;
  logic       ld_en, ld_lock, ld_lost;

  band_search u_band_search (
    .clk(clk_ref), .rst_n(rst_ref_n), .clr(bs_clr), .go(bs_go), .m_start(bs_m_start),
    .m_done(m_done), .m_cnt(m_cnt), .m_tmo(m_tmo), .band(bs_band), .done(bs_done));

  bw_trim u_bw_trim (
    .clk(clk_ref), .rst_n(rst_ref_n), .clr(bt_clr), .go(bt_go), .m_start(bt_m_start),
    .m_done(m_done), .m_cnt(m_cnt), .m_tmo(m_tmo), .vsel(bt_vsel), .code(bt_code),
    .d(trim_d), .done(bt_done), .err(ev_trim_err));

  lock_det #(.GOOD_N(5), .BAD_N(2)) u_lock_det (
    .clk(clk_ref), .rst_n(rst_ref_n), .en(ld_en), .early_s(early_s), .late_s(late_s),
    .m_start(ld_m_start), .m_done(m_done), .m_cnt(m_cnt), .m_tmo(m_tmo), .lock(ld_lock),
    .lost(ld_lost));

  // ---- sequencer
  logic hold_q, cp_en_q;

  seq #(.BIAS_CYC(64), .LOCK_TMO(4096)) u_seq (
    .clk(clk_ref), .rst_n(rst_ref_n), .start(start), .lor_s(lor_s), .band_ovr(band_ovr),
    .code_ovr(code_ovr), .open_loop(open_loop), .band_ovr_val(band_ovr_val),
    .code_ovr_val(code_ovr_val), .n_val(n_val),
    .bs_clr(bs_clr), .bs_go(bs_go), .bs_done(bs_done), .bs_band(bs_band),
    .bt_clr(bt_clr), .bt_go(bt_go), .bt_done(bt_done), .bt_code(bt_code), .bt_vsel(bt_vsel),
    .ld_en(ld_en), .ld_lock(ld_lock), .ld_lost(ld_lost), .m_owner(m_owner), .state(state),
    .band(band), .code(code), .n(n), .div_rstb(div_rstb_q), .cp_en(cp_en_q), .hold(hold_q),
    .preset(preset), .vsel(vsel), .lock(lock_q), .ev_lor(ev_lor), .ev_lost(ev_lost),
    .ev_lock_tmo(ev_lock_tmo));

  // ---- outputs that act from clk_div on a lost reference (DR2, R3-5)
  assign div_rstb = div_rstb_q;
  assign cp_en    = cp_en_q & ~lor_q;
  assign hold     = hold_q | lor_q;
  assign lock     = lock_q & ~lor_q;
  assign lor      = lor_q;
endmodule
