// Directed smoke test of rtl/ctrl in Icarus (iverilog -g2012): not the logic bench.
// A behavioural ring stands in for the analog top: f = 6.0 GHz / (1 + 0.15 band) x
// (1 + 1.2 (vint - 0.35 V)); clk_div = f / n, stopped while div_rstb = 0. With the loop
// closed the stand-in does not model the loop: if the band reaches N x 250 MHz with vint in
// 0.25..0.45 V, clk_div locks to clk_ref (skewed, jittered from a fixed seed) PULL_NS after
// the close; otherwise it runs at the nearest end. early and late are driven by the cases.
// Run: iverilog -g2012 -Irtl -s tb_smoke rtl/*.sv tests/rtl_smoke/tb_smoke.sv; vvp a.out
// [+skew=PS] (rtl/check.sh smoke runs it at 100 and 3990 ps).
`timescale 1ps/1ps
module tb_smoke;
  localparam real   T_REF   = 4000.0;        // ps
  localparam real   PULL_NS = 400.0;
  localparam int    SEED    = 12345;

  logic       clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b1, early = 1'b0, late = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  wire  [7:0] rdata;
  wire  [2:0] band;
  wire  [3:0] code;
  wire  [4:0] n;
  wire        div_rstb, cp_en, hold, preset, lock, lor;
  wire  [1:0] vsel;

  ctrl dut (.*);

`include "trim_table.svh"

  // ---------------------------------------------------------------- reference
  logic ref_run = 1'b1, ref_stop_val = 1'b0;
  always begin
    #(T_REF / 2.0);
    if (ref_run) clk_ref = ~clk_ref;
    else         clk_ref = ref_stop_val;
  end

  // ---------------------------------------------------------------- ring stand-in
  real kv = 1.2;                     // stand-in tuning gain per volt, relative
  function automatic real f_ghz(input int b, input real v);
    return 6.0 / (1.0 + 0.15 * b) * (1.0 + kv * (v - 0.35));
  endfunction

  function automatic real vsel_v(input logic [1:0] s);
    case (s)
      2'b01:   return 0.25;
      2'b10:   return 0.45;
      default: return 0.35;
    endcase
  endfunction

  // vint the closed loop would need at this band, clamped to 0.25..0.45 V
  function automatic real v_need(input int b, input int nn);
    real v;
    v = 0.35 + ((nn * 0.25) / f_ghz(b, 0.35) - 1.0) / kv;
    return v;
  endfunction

  real    skew_ps = 100.0, jit_ps = 20.0;
  logic   tb_locked = 1'b0;      // stand-in has pulled in
  realtime t_close = 0;
  int     seed = SEED;

  // closed-loop stand-in state
  always @(posedge clk_ref or negedge div_rstb or posedge preset) begin
    if (!div_rstb || preset) begin
      tb_locked = 1'b0;
      t_close   = $realtime;
    end else if (!tb_locked && ($realtime - t_close) > PULL_NS * 1000.0) begin
      if (v_need(band, n) >= 0.25 && v_need(band, n) <= 0.45) tb_locked = 1'b1;
    end
  end

  real vint_now;
  always @* begin
    if (preset) vint_now = vsel_v(vsel);
    else begin
      vint_now = v_need(band, n);
      if (vint_now < 0.25) vint_now = 0.25;
      if (vint_now > 0.45) vint_now = 0.45;
    end
  end

  // clk_div: free-running from the stand-in, or on a 2 ns grid aligned to clk_ref when the
  // stand-in is locked (it keeps that grid if the reference stops: the held frequency).
  realtime grid;
  // an edge due in the past (a change of skew_ps) comes at once
  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask
  always begin
    if (div_rstb !== 1'b1) begin
      clk_div = 1'b0;
      @(posedge div_rstb);
      #(1000.0 * n / f_ghz(band, vint_now));      // first fb edge after N ring cycles
    end else if (tb_locked) begin
      @(posedge clk_ref);
      grid = $realtime;
      while (tb_locked && div_rstb) begin
        wait_until(grid + skew_ps + jit_ps * ($dist_uniform(seed, -1000, 1000) / 1000.0));
        clk_div = 1'b1;
        grid = grid + T_REF / 2.0;
        wait_until(grid + skew_ps + jit_ps * ($dist_uniform(seed, -1000, 1000) / 1000.0));
        clk_div = 1'b0;
        grid = grid + T_REF / 2.0;
      end
    end else begin
      #(1000.0 * n / f_ghz(band, vint_now) / 2.0);
      if (div_rstb && !tb_locked) clk_div = ~clk_div;
    end
  end

  // ---------------------------------------------------------------- bus
  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge clk_ref); addr = a; wdata = d; we = 1'b1;
    @(negedge clk_ref); we = 1'b0;
  endtask

  task automatic rd(input logic [2:0] a, output logic [7:0] d);
    @(negedge clk_ref); addr = a;
    @(posedge clk_ref); #1;
    d = rdata;
  endtask

  // ---------------------------------------------------------------- checks
  int fails = 0, cases = 0;
  task automatic check(input bit ok, input string what);
    if (!ok) begin fails++; $display("  FAIL %s", what); end
    else            $display("  ok   %s", what);
  endtask

  task automatic wait_lock(input realtime max_ns, output realtime t_ns, output bit ok);
    realtime t0;
    t0 = $realtime;
    ok = 1'b0;
    while (($realtime - t0) < max_ns * 1000.0) begin
      @(posedge clk_ref);
      if (lock) begin ok = 1'b1; break; end
    end
    t_ns = ($realtime - t0) / 1000.0;
  endtask

  // expected band: nearest to target in frequency among all bands (monotone ring)
  function automatic int best_band(input int nn);
    int  b, bb;
    real e, eb;
    eb = 1e9; bb = 0;
    for (b = 0; b < 8; b++) begin
      e = f_ghz(b, 0.35) - nn * 0.25;
      if (e < 0) e = -e;
      if (e < eb) begin eb = e; bb = b; end
    end
    return bb;
  endfunction

  function automatic real d_expect(input int b, input int nn);
    return 256.0 * (f_ghz(b, 0.45) - f_ghz(b, 0.25)) / nn / 0.25;
  endfunction

  function automatic int code_of(input int dd);
    int k;
    k = 0;
    for (int j = 0; j < 15; j++) if (dd < TRIM_TH[8*j +: 8]) k++;
    return k;
  endfunction

  task automatic check_run(input int nn, input string tag);
    logic [7:0] r5, r6;
    real de;
    rd(3'd5, r5); rd(3'd6, r6);
    de = d_expect(best_band(nn), nn);
    $display("  N = %0d: band %0d (expected %0d), D %0d (stand-in %0.1f), code %0d",
             nn, band, best_band(nn), r6, de, code);
    check(band == best_band(nn), {tag, ": band nearest the target"});
    check((r6 >= de - 2.0) && (r6 <= de + 2.0), {tag, ": D within 2 of the stand-in"});
    check(code == code_of(r6), {tag, ": code from the table"});
    check(r5 == {code, 1'b0, band}, {tag, ": BAND_CODE reads the outputs"});
  endtask

  // state changes, printed in the first case (where the lock time goes)
  bit show_states = 1'b1;
  always @(dut.state) if (show_states)
    $display("  %9.1f ns  seq state %0d", $realtime / 1000.0, dut.state);

  // watch: hold must follow lor, lock and the pump's cp_en must be low whenever lor is high
  // (design review DR2, R3-5)
  always @(posedge lor) #1 if (!hold || lock || cp_en) begin
    fails++; $display("  FAIL hold/lock/cp_en not at once with lor at %0t", $time);
  end

  // ---------------------------------------------------------------- cases
  logic [7:0] r;
  realtime tl, t_stop;
  bit ok;
  int ndiv, lor_rises;
  always @(posedge lor) lor_rises++;

  int skew_arg;
  initial begin
    // +skew=PS sets clk_div's skew behind clk_ref once locked (default 100 ps; the DR1 case
    // also runs 5 us at 0 ps)
    if ($value$plusargs("skew=%d", skew_arg)) skew_ps = skew_arg;
    $display("rtl smoke test (tests/rtl_smoke), seed %0d, skew %0.0f ps, jitter +-%0.0f ps",
             SEED, skew_ps, jit_ps);
    #100 rst_n = 1'b0;
    #10000 rst_n = 1'b1;

    // 1. lock from reset at N = 16; register read-back
    cases++; $display("case reset_lock_n16");
    wait_lock(10000, tl, ok);
    check(ok && tl <= 8000.0, $sformatf("lock from reset within 8 us (%0.0f ns, stand-in pull-in %0.0f ns)", tl, PULL_NS));
    show_states = 1'b0;
    check_run(16, "n16");
    rd(3'd1, r); check(r == 8'd16, "N reads 16 after reset");
    rd(3'd4, r); check(r == {2'b00, 3'd4, 1'b0, 1'b0, 1'b1}, $sformatf("STATUS locked, no error (0x%02h)", r));
    rd(3'd2, r); check(r == 8'd4, "BAND_OVR resets to 4");
    rd(3'd3, r); check(r == 8'd8, "CODE_OVR resets to 8");
    rd(3'd0, r); check(r == 8'd0, "CTRL resets to 0");
    rd(3'd7, r); check(r == 8'd0, "EVENTS empty");

    // 2. DR11: refused writes
    cases++; $display("case dr11_refused_writes");
    wr(3'd1, 8'd11); wr(3'd1, 8'd19); wr(3'd1, 8'd40);
    wr(3'd2, 8'd8);  wr(3'd3, 8'd16); wr(3'd4, 8'hff); wr(3'd0, 8'h80);
    rd(3'd1, r); check(r == 8'd16, "N kept at 16 after writes of 11, 19, 40");
    rd(3'd2, r); check(r == 8'd4, "BAND_OVR kept after a write of 8");
    rd(3'd3, r); check(r == 8'd8, "CODE_OVR kept after a write of 16");
    check(lock && n == 5'd16 && div_rstb, "still locked at N = 16, divider not reset");
    rd(3'd4, r); check(r[2], "STATUS.error set");
    rd(3'd7, r); check(r[0], "EVENTS.bus_err set");
    wr(3'd0, 8'h10);
    rd(3'd4, r); check(!r[2], "err_clr clears STATUS.error");
    wr(3'd2, 8'd7); rd(3'd2, r); check(r == 8'd7, "BAND_OVR takes 7");
    wr(3'd3, 8'd15); rd(3'd3, r); check(r == 8'd15, "CODE_OVR takes 15");

    // 3. DR1: locked for 10 us, clk_div skewed 0 ps then 100 ps, jittered; lor never rises
    cases++; $display("case dr1_locked_10us");
    lor_rises = 0;
    begin
      real skew_keep;
      skew_keep = skew_ps;
      skew_ps = 0.0; #5us;
      skew_ps = skew_keep; #5us;
    end
    check(lor_rises == 0 && lock, "lor never rose, lock held through 10 us");

    // 4. DR8: N rewritten while locked
    cases++; $display("case dr8_new_n");
    fork
      wr(3'd1, 8'd12);
      begin @(negedge div_rstb); $display("  divider reset at %0t", $time); end
    join
    repeat (3) @(posedge clk_ref);
    #1 check(!lock && !div_rstb, "lock dropped and divider reset within 3 cycles of the write of N");
    wait_lock(10000, tl, ok);
    check(ok && n == 5'd12, $sformatf("relocked at N = 12 (%0.0f ns)", tl));
    check_run(12, "n12");
    wr(3'd1, 8'd18);
    repeat (3) @(posedge clk_ref);
    #1 check(!lock && !div_rstb, "lock dropped and divider reset within 3 cycles of the write of N");
    wait_lock(10000, tl, ok);
    check(ok && n == 5'd18, $sformatf("relocked at N = 18 (%0.0f ns)", tl));
    check_run(18, "n18");

    // 5. DR2 / DR15: reference stopped high, then low, for 2 us while locked
    for (int lvl = 1; lvl >= 0; lvl--) begin
      cases++;
      if (lvl == 1) $display("case dr2_ref_stopped_high");
      else          $display("case dr2_ref_stopped_low");
      ref_stop_val = lvl[0];
      @(posedge clk_ref); #100;
      ref_run = 1'b0;
      t_stop = $realtime;
      ndiv = 0;
      fork : watch
        begin forever @(posedge clk_div) ndiv++; end
        begin @(posedge hold); end
      join_any
      disable watch;
      $display("  hold %0d divided cycles after the last reference edge", ndiv);
      check(ndiv <= 20, "hold within 20 divided cycles");
      #1 check(!lock && !cp_en && lor, "lock and cp_en low, lor high while the reference is stopped");
      #2us;
      check(hold && !cp_en && lor && div_rstb, "hold, pump off and lor kept through 2 us, divider not reset");
      ref_run = 1'b1;
      @(negedge div_rstb);
      #1;
      check(!lor, "lor cleared by the divider reset, with clk_div stopped");
      wait_lock(10000, tl, ok);
      check(ok && !lor && !hold, $sformatf("fresh search and lock after the reference returned (%0.0f ns)", tl));
      rd(3'd7, r); check(r[4], "EVENTS.lor_seen set");
      wr(3'd0, 8'h10);
    end

    // 6. L4: lost lock (early high) relocks
    cases++; $display("case l4_lost_lock");
    early = 1'b1;
    @(negedge lock);
    early = 1'b0;
    check(1'b1, "lock lost with early high");
    wait_lock(10000, tl, ok);
    check(ok, $sformatf("relocked after lost lock (%0.0f ns)", tl));
    rd(3'd7, r); check(r[5], "EVENTS.lock_lost set");
    wr(3'd0, 8'h10);

    // 7. reset in the middle of the trim
    cases++; $display("case reset_mid_trim");
    wr(3'd0, 8'h01);                        // restart
    wait (dut.state == 3'd2);
    #1500ns;
    @(negedge clk_ref) rst_n = 1'b0;
    #1;
    check(!div_rstb && preset && hold && !cp_en && vsel == 2'b00 && !lock,
          "reset: divider reset, preset at vmid, hold, pump off, no lock");
    #50ns rst_n = 1'b1;
    wait_lock(10000, tl, ok);
    check(ok && n == 5'd16, $sformatf("lock at N = 16 after the reset (%0.0f ns)", tl));
    check_run(16, "after reset");

    // 8. overrides and open loop
    cases++; $display("case overrides_open_loop");
    wr(3'd2, 8'd2); wr(3'd3, 8'd5);
    wr(3'd0, 8'h0f);                        // restart, band_ovr, code_ovr, open_loop
    repeat (80) @(posedge clk_ref);
    check(band == 3'd2 && code == 4'd5 && dut.state == 3'd5 && preset && hold && div_rstb,
          "open loop at override band 2, code 5");
    wr(3'd0, 8'h06);                        // close the loop, overrides kept
    wait_lock(10000, tl, ok);
    check(ok && band == 3'd2, $sformatf("closed: locks on the override band (%0.0f ns)", tl));

    // 9. no lock in the close: band 7 forced at N = 18 cannot reach 4.5 GHz
    cases++; $display("case lock_timeout");
    wr(3'd0, 8'h10);
    wr(3'd1, 8'd18);
    wr(3'd2, 8'd7);
    wr(3'd0, 8'h03);                        // restart, band_ovr
    wait (dut.state == 3'd3);
    t_stop = $realtime;
    @(posedge dut.ev_lock_tmo);
    @(posedge clk_ref);                     // regs takes the event on the next edge
    $display("  close left after %0.0f ns without lock", ($realtime - t_stop) / 1000.0);
    check(!lock, "no lock with the band out of reach");
    rd(3'd7, r); check(r[3], "EVENTS.lock_tmo set");
    rd(3'd4, r); check(r[2], "STATUS.error set");
    wr(3'd0, 8'h11);                        // clear, restart without overrides
    wait_lock(10000, tl, ok);
    check(ok && band == best_band(18), $sformatf("locks at N = 18 once the override is off (%0.0f ns)", tl));

    // 10. trim error: a ring that slows as vint rises gives D <= 0
    cases++; $display("case trim_error");
    kv = -1.2;
    wr(3'd0, 8'h01);
    wait (dut.state == 3'd3);
    rd(3'd6, r);
    check(r == 8'd0 && code == 4'd15, $sformatf("D reads 0 and code 15 (D %0d, code %0d)", r, code));
    rd(3'd7, r); check(r[1], "EVENTS.trim_err set");
    kv = 1.2;
    wr(3'd0, 8'h11);
    wait_lock(10000, tl, ok);
    check(ok, $sformatf("locks after the stand-in is restored (%0.0f ns)", tl));

    $display("rtl smoke: cases = %0d failures = %0d", cases, fails);
    $finish;
  end

  initial begin
    #200us;
    $display("rtl smoke: time-out");
    fails++;
    $display("rtl smoke: cases = %0d failures = %0d", cases, fails);
    $finish;
  end
endmodule
