# holdover_ppm: the held frequency through a lost reference

Project row (design review R3-5; signoff/inskew.toml): 2 us after the reference stops, low
or high, the ring's frequency moved by KVCO_P x vprop's drift + KVCO_I x vint's drift stays
within 100 ppm of 4 GHz, with vint at vlo, vmid and vhi (the worst), from the filter path's
transistor run with the pump and hold as the logic leaves them (bench/blk_hold.py, in the
blocks bench, with that run's own KVCO_P and the chord KVCO_I of the 4 GHz point's band).

## Analysis

- What the run is: bias, cp, dtlf and gm at lock for six cycles (fb late on the PFD's delayed
  reference by the static phase error that holds vprop where the filter's measured transfer
  holds it), the reference stopped, the pump's DN latched at the next divided edge, lor's
  cp_en = 0 and hold = 1 twenty divided cycles after the last edge (the logic bench's limit;
  17 to 19 in the RTL), then the hold to 2 us. The clocked leaves (nonovl, pfd) are stood in
  by sources of their measured timing; the ring is not in the run, so its followers' gate
  leakage on vprop and vint is not counted.
- Stopped low, the last REF window closes at ref's fall and a SW phase follows, then nothing
  switches: what moves vprop and vint is leakage and gate current onto C2 (23 fF) and C3
  (4.5 pF). Stopped high, the REF window stays open until lor: gm's windows integrate, DN
  pulls vx down, and at lor the windows close with no share after them, so vprop (C2 alone,
  SW1 open) takes their closing charge.
- Budget: 100 ppm of 4 GHz is 400 kHz, 0.36 mV of vprop at KVCO_P = 1.1 GHz/V (4 pA for 2 us
  on C2) or about 80 uV of vint at KVCO_I = 5 GHz/V (180 pA on C3).

## Attempt 1: the pump gated by lor in ctrl, nothing else (design runs at commit b1f76dc)

Change: cp_en = seq's cp_en AND NOT lor (rtl/ctrl.sv, kept), which the review's finding asks
for. The pump then stops at lor, but DN has pulled vx to ground some 70 ns before that and
nothing brings it back: SW1, one open 1-fin slvt gate between vx at 0 V and vprop, leaked with
its NMOS at zero gate-source voltage. Figure: vprop -62 mV at tt and -267 mV at ss over the
2 us hold (bench/decks/hold.sp with vx at 0 V; design runs), thousands of ppm. Not enough on
its own; kept as the logic's part of the fix.

## Attempt 2: SW1 a T-switch tied to vref while open; rvt preset gates (kept)

Change (spice/dtlf.spice): SW1 two gates in series, the vx side driven two gate delays late
(its channel charge then goes to C1 and the middle node, not C2), the middle tied to vref
while SW1 is open, so the gate on vprop sees only vprop - vref with its devices well off;
vint's preset gates rvt (the least leakage per fin for the resistance the preset needs,
design review R3-4). Run: python3 bench/inskew_bench.py blocks --corner tt | ss | ff at
commit 411576c. Figures, stopped low / high: 74.6 / 242.6 ppm at tt, 58.5 / 85.2 at ss,
137.1 / 475.2 at ff. vprop by 10 ns after lor: -0.02 / -0.46 mV at tt, -0.01 / -0.36 at ss,
-0.02 / -0.69 at ff; over the whole 2 us, -0.16 / -0.64, -0.15 / -0.48, -0.26 / -0.93 mV. Why
it falls short: the stopped-high case's closing charge at lor, and a drift after lor on gm's
input gates and the open switches at vprop that is larger at -40 C (ff) than at 125 C (ss),
so gate current rather than subthreshold leakage. The logic bench's case
dr2_dr15_ref_stopped_high, whose model takes these drifts (tests/cases/fit_tt.json), fails
its 100 ppm bound with them: 233 ppm (make logic with the fits of make model at commit
32bdbbf; stopped low, 56.3 ppm), so the specification's row logic_failures is open too
(signoff/pending).

## Routes not tried (outside this filter)

- A REF window of its own width with a SW phase after it (design review R3-7's fix, in
  nonovl): a reference stuck high would then end with a share before DN latches, as one stuck
  low does, removing the closing charge and the 80 ns of open windows.
- Less gate area on vprop: gm's input pair (two 16-fin slvt devices and an 8-fin neutraliser
  on vprop in hold) and the ring's follower, or a larger C2 with C1 and Gm,NEG scaled to keep
  k1 (a redesign of the filter's proportional path).

## Attempt 3: gm's NM2 gate follows phr alone, not hold (kept)

Change (spice/gm.spice): NM2's gate select sel is phr through a NAND and an inverter sized as
the windows' enb and en, so it switches with en in every cycle, but hold does not reach it.
When lor's hold comes while the reference is stuck high, the windows shut and NM2's gate stays
on inn: no switch at vprop. Before, the gate joined inp at that moment and its switch charge
and the pair's coupling landed on C2 alone (SW1 open, no share after it). In seq's hold states
the preset ties vprop to vref, so NM2's gate moving with phr there moves nothing.
Run: `python3 bench/blk_hold.py tt` and `ff` (the holdover decks with blk_pfd's and blk_cp's
runs of the same corner), design runs on main after the filter and r36 merges (commit c47b3e1
with this change uncommitted). Figures, vprop's drift over 2 us stopped high (before, attempt
2): -0.248 mV at tt (-0.64), -0.453 mV at ff (-0.93); up to 10 ns after lor: -0.146 (-0.46) and
-0.225 (-0.69); stopped low unchanged (-0.164 and -0.259); vint stopped high -0.036 / -0.050 mV
at vmid / vhi at tt, -0.134 / -0.160 at ff. The held frequency with blocks' KVCO figures of
the same corners (1.11 and 5.13 GHz/V at tt): about 115 to 133 ppm stopped high at tt, still
over 100; the blocks bench's holdover_ppm of the sign-off run is the figure of record.
What is left: stopped high, the REF window stays open for the 80 ns to lor while DN, latched
at the next divided edge, pulls vx to 0 V; gm's output on vx collapses with it and its
internal nodes couple onto vprop through the pair (-0.145 mV at tt before lor, against
-0.0006 mV in the 10 ns after it), and Gm,INT integrates for those 80 ns. Stopped low, the
gate current of vprop's and vint's gates over 2 us (larger at -40 C). The route for the first
is design review R3-7's REF window of its own width (a stuck-high reference then ends its REF
phase and shares before DN latches, as a stuck-low one does): the issue on every die and every
reference. The second needs less gate area on vprop and vint, or larger C2 and C3.

## Attempt 4: the REF window of its own width (design review R3-7, kept)

nonovl's REF phase is now a window of its own width from the reference's rising edge (a latch
cleared by a MOS timer), with the SW phase after it (spice/nonovl.spice). A reference stuck high
then ends its REF phase and shares C1 onto C2 within 4 ns of its last edge, as a stuck-low one
does; the two stops are one circuit for the filter path, and bench/blk_hold.py runs one stop
for both (its docstring says why). Runs: the blocks bench at tt, ss and ff (python3
bench/inskew_bench.py blocks --corner C, design runs at commit cea40c3). holdover_ppm 72.5 /
65.7 / 159.1 ppm at tt / ss / ff (before, make check at commit d53ed71, stopped low / high:
73.7 / 126, 67.2 / 23.9, 161.8 / 359): stopped high now meets the row at tt and ss as stopped
low does; at ff the row is still missed, stopped low and high alike, by the second cause of
attempt 3 (the gate current of vprop's and vint's gates over 2 us, largest at -40 C). The
logic case dr2_dr15_ref_stopped_high passes with the fits of make model at commit d794575.
