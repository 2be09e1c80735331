# jitter: integrated jitter, 1 to 125 MHz at 4 GHz, at most 5 ps (stretch 4 ps)

Row jitter of the specification (signoff/inskew.limits.toml: noise.jitter_ps, every corner, the
worst judged), measured by the noise bench (bench/noise.py, `make noise CORNER=x`): an
estimate, each source's spectrum simulated in the bench's own run and carried to the output
through the hybrid model of model/noise.py (the charge-based discrete-time loop filter
dissertation, Chapter 3, Section 3.2; Chapter 5, Section 5.5).

The row was unmet at every corner before the attempts below (attempt 1 met it in the noise
bench and was reverted for the loop bench's rows; attempt 2 is kept); the analysis that
follows is the one the attempts started from. Before the attempts the bench showed that
the two sources that set the miss are gm's null sampling and the vint follower, not the ring's
own devices, so the route the brief named first (spend ring power, design review L6) is not
the one that moves the figure, and the two that would are changes of spice/gm.spice and
spice/vco.spice, leaves that other benches use (the brief asks for the lead's word before
spice/vco.spice changes). This file holds the analysis that the attempts will start from.

## The figures (the noise bench at commit f2f58e7)

tt and ss: `INSKEW_WORKERS=1 python3 bench/inskew_bench.py noise --corner C --dir DIR`, the two
side by side; ff: `make noise CORNER=ff` (signoff sim). Jitter over 1 to 125 MHz at 4 GHz (ps)
and each source's part (ps; the parts add in power):

| source | tt | ss | ff |
|---|---|---|---|
| jitter_ps (all) | 6.52 | 5.75 | 7.38 |
| gm (Gm,NEG and Gm,INT, their null-sampling loops) | 5.40 | 3.82 | 6.88 |
| vg (the followers, their bias, R1, R2, R3a, R3b) | 3.37 | 3.92 | 2.46 |
| ring (inverters, keepers, bank, foot, head, quadrature loads) | 1.16 | 1.56 | 0.80 |
| cp (the pump over its on-time) | 0.60 | 0.65 | 0.49 |
| ktc (the share of C1 onto C2) | 0.41 | 0.36 | 0.36 |
| bias (vref at gm's reference input) | 0.31 | 0.24 | 0.31 |
| pfd (the reference delay's ramp) | 0.18 | 0.23 | 0.13 |
| div (the retime flop's pull-down) | 0.03 | 0.05 | 0.02 |
| L(1 MHz) free-running, ring and vg (dBc/Hz) | -78.4 | -77.5 | -81.2 |
| L(1 MHz) in loop (dBc/Hz) | -85.0 | -88.3 | -82.2 |

The architecture's budget had the ring at most 3 ps (L(1 MHz) at most -85 dBc/Hz free-running),
the filter at most 1.5 ps, pump and PFD at most 1.5 ps, the divider at most 0.5 ps. Pump, PFD
and divider hold theirs; the free-running ring with its control misses -85 dBc/Hz by 4 to 8
dB, mostly through the vg group; the filter misses by 2.5 to 4.6 times, through gm.

Off the corners (ff process, 0.665 V, 125 C, R + 20 %, C - 20 %; bench/noise.py's run inside
spicerun's `at`, a design run at commit f2f58e7): 6.38 ps (gm 5.46, vg 2.98, ring 1.16),
L(1 MHz) -79.4 dBc/Hz free-running and -85.4 in loop.

Cross-check (no row reads it): the free-running ring with seeded white currents on its held
nodes (noise_xcheck.sp) against what the ISFs give for the same stationary sources, period
jitter 581 / 691 / 428 fs against 508 / 564 / 364 fs at tt / ss / ff (20 periods on each of
the 8 phases; the one fixed seed's realisation reads 14 to 23 % above at every corner, and
40 periods of it read 533 against 514 fs at tt at commit 220f179). The accumulated jitter it
implies, white FM: L(1 MHz) -76.7 / -75.1 / -79.3 dBc/Hz for those sources.

## What sets the miss

- gm's correlated double sampling holds wideband noise for a whole REF phase. In the SW phase
  each output node of gm sits on its hold capacitor (c4n, c4i, 30 fF) inside a loop that nulls
  the output's current; the loop's bandwidth is G/C, 117 uS (at tt) over the 30 fF and the
  node's own capacitance, some hundreds of MHz, so the held voltage carries the output path's
  white current noise integrated over hundreds of MHz (1.80 mV rms differential on c4n at tt,
  1.85 at ss, 1.82 at ff: noise_filter_sw.sp). In the REF phase that voltage, times outneg's
  gain from c4n (117 / 90 / 152 uS at tt / ss / ff), flows into C1 for the whole phase (2 ns):
  0.42 fC rms a cycle at tt, against 0.17 fC of the same path's white noise integrated over the
  window itself. Referred to the PFD (over Icp, 29.7 uA at tt) the two are 14.1 and 5.7 ps rms
  of time error every reference cycle, white; the loop passes what falls inside its bandwidth
  (9.4 MHz at tt). The held part is six times the direct part in power. Without it gm would
  give about 2.0 ps at tt and the total about 4.2 ps (the bench's tt figures with the held term
  taken out by hand, not a bench run).
- The vint follower's noise at the starving gate. vg's ISF is -5,650 s/C at tt (a charge on vg
  moves the output by 5.65 ps per fC, through vg's RC of about 100 ps), and the follower that
  copies vint onto R1 (PMOS pair at 8 fins, NMOS mirror at 16 fins, 30 uA tail) puts about four
  devices' white noise there: its mirror devices No_i and Nd_i and its pair Na_i and Nb_i give
  4.3, 4.2, 2.5 and 2.5 x 10^-16 /Hz of the output's dx/dt at tt, R1 1.3, R2 0.27, R3a and R3b
  0.36 each, against 1.9 x 10^-16 for all the ring's own devices together (inverters, keepers,
  bank, foot, head, the quadrature loads) (noise_ring.sp's device shares, averaged over the
  cycle, a design run of commit 220f179, whose ring figures equal f2f58e7's within 3 %). The
  vint follower's pair and mirror alone are about three quarters of the free-running ring's
  white noise; the architecture counted about 6 nV/rtHz at vg from the four resistors, and the
  follower adds more than that again.
- The ring's own devices are 1 to 8 % of the jitter in power (3.2 / 7.3 / 1.2 % at tt / ss /
  ff): spending the ring's power on them (the first route of the brief) would not meet the row.
  The ring's flicker partly cancels, as a starved ring's should: summed coherently over the
  cycle with the signs the ISFs give it, 2.0 x 10^-17 /Hz at 1 MHz at tt, against 3.7 x 10^-17
  if every device kept one sign (the starved devices' noise leaves a phase node and enters vsn
  or vsp).

## Routes, in the order they would be tried

1. gm's null-sampling bandwidth: the held noise goes as the square root of the sampling loop's
   bandwidth, G/C over the hold capacitor. A hold capacitor four times larger halves it, but
   the loop must still settle inside the SW phase (1.5 ns) and the 30 fF was chosen so that
   each SW phase settles the correction (docs/failures.md, bias and gm: 6 to 13 % of a cycle's
   signal carried into the next with 100 fF); a slower loop that settles over several cycles
   (a smaller aux gain, the correction itself filtered) keeps the offset cancelled, since the
   offset is slow, and leaves the noise of many cycles averaged. A change of spice/gm.spice.
2. The vint follower: more current and larger devices in its pair and mirror (its white
   noise goes about as the inverse of its transconductance), or R1 to R3 with the follower
   weights arranged so that less of vint's path reaches vg per volt (KVCO_I is set by the
   trim, so the weights can move with a matching change of the bands). A change of
   spice/vco.spice, which waits for the lead.
3. The ring's power (design review L6) after these: it moves the ring's own share only.

## Attempt 1: gm's offset loops average their samples (reverted: the loop bench's rows)

Change (spice/gm.spice, commit e2ed23b; its comment b5de385): each hold capacitor (C4N, C4I,
30 fF, sampled in the SW phase as before, its loop settling it within the phase) is shared
outside the SW phase onto an averaging capacitor 50 times larger (C5N, C5I, 1.5 pF, on vss)
through a 1-fin T-switch (shr = !phs | hold); in the REF phase the auxiliary pairs read the
hold capacitor joined to its average. The average moves by alpha = C4 / (C4 + C5) = 1/51 of
each sample's distance from it, so the offset is still cancelled, over about 51 cycles, and
the wideband noise each sample holds reaches the REF phase averaged (|H|^2 = alpha^2 / (1 -
2 (1 - alpha) cos(2 pi f T) + (1 - alpha)^2), a pole near 0.78 MHz). Each twin (c4nr, c4ir)
has the same share switch and averaging capacitor, so the share switches' charge cancels in
the auxiliary pair. In hold the sampling and share switches are both closed: each average sits
in its loop (a continuous loop on 1.53 pF) and leaves hold settled; each twin's average is tied
to its reference level (vref, vint) through the twin's sampling switch.

The noise bench (bench/noise.py, commit e2ed23b): the SW deck's sample as before
(noise_c4n_hold_mv); the REF deck (noise_filter_ref.sp) now holds the averaging capacitors by
sources and leaves the hold capacitors on them through the closed share switches, so (a) the
gain of the held term is taken from c5n (c5i) to the current into vx (vint), (b) the share
switches' thermal noise reaches the auxiliary pairs' gates and counts in gm's direct white
noise (at tt 1.94 of the 5.69 pA/rtHz into vx, 11.6 % in power), and (c) the hold capacitor's
fluctuation about its average, main against twin (noise_c4n_share_mv, 0.53 mV at tt), is
measured; when the share switch opens the average keeps alpha of it. The held term is then
the sequence d[n] = (1 - alpha) d[n-1] + alpha (s[n] + u[n]) times the gain and the window,
with alpha from the capacitors of the netlist (model.noise.averaged, tests/model/test_noise.py:
the closed form against the impulse response's transform, its DC gain and its variance
alpha / (2 - alpha)). jitter_gm_held_ps prints gm's held part alone.

Check of the averaging model against the circuit (design run, `python3 bench/gm_settle.py tt
/tmp/jit/settle_tt300 7 300`, the script as at commit e2ed23b, removed with the revert): bias and two gm copies (nominal, and seed 7's
mismatch, sigma 10 mV on every device), clocked at x = 0 for 300 cycles with each averaging
capacitor started 20 mV off its hold point. The nominal copy's outneg charge over the window
fell from 1.835 uA (cycle 1) to 0.709 (cycle 50), 0.125 (150), 0.037 (299): over cycles 1 to
50, 0.980 of the distance kept a cycle, alpha = 0.020 against the model's 0.0196. Both loops
still null: at cycle 299 the nominal copy's outneg and outint charges over the window are
0.037 and -0.004 uA, seed 7's 0.061 and 0.003 uA (the unchanged circuit's blk_gm figure,
2 cycles after hold, 0.033 and -0.006 uA nominal).

Not reconstructed: the correction of the lost try that moved the unchanged circuit from 6.52
/ 5.75 / 7.38 to 7.57 / 6.25 / 9.01 ps. Checked here instead: the SW deck's integration grid
(dec 4 against dec 20 from 100 kHz to 1 THz at tt, the unchanged circuit: 1.796 against
1.825 mV on c4n, 0.824 against 0.834 mV on c4i, 1.6 %); the held sample as the loop's
stationary noise (the loop settles in a fifth of the SW phase); the window and the gain of the
held term (the REF deck's gain from the hold capacitor, in the new deck from the average). The
bench's figure of the unchanged circuit on the current main (commit c4996c5) differs from
f2f58e7's at ss for other reasons: 6.72 ps there (gm 4.61, vg 4.49; design run of main's bench
at c4996c5, `python3 bench/inskew_bench.py noise --corner ss`), against 5.75 at f2f58e7.

Runs: `INSKEW_WORKERS=1 python3 bench/inskew_bench.py noise --corner C --dir /tmp/jit/noise_C`
on branch jitter (tt at commit 5cafbf1, ss and ff at b5de385; the circuit of e2ed23b).

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 4.61 | 5.50 | 4.47 |
| gm (jitter_gm_ps) | 2.83 | 2.58 | 3.57 |
| of it held (jitter_gm_held_ps) | 1.44 | | |
| vg | 3.36 | 4.46 | 2.48 |
| ring | 1.14 | 1.67 | 0.80 |
| cp | 0.60 | 0.75 | 0.48 |
| ktc | 0.41 | 0.46 | 0.36 |
| bias | 0.30 | 0.29 | 0.31 |
| pfd | 0.18 | 0.24 | 0.13 |
| div | 0.03 | 0.05 | 0.02 |
| noise_c4n_hold_mv (the sample) | 1.79 | 1.85 | 1.82 |
| noise_c5n_held_mv (its average) | 0.186 | 0.192 | 0.188 |
| noise_gmneg_white_pa | 5.69 | 5.80 | 5.74 |
| noise_bw_mhz | 9.52 | 10.67 | 7.79 |
| L(1 MHz) in loop (dBc/Hz) | -86.4 | -88.4 | -83.6 |

(ss and ff ran before jitter_gm_held_ps was printed.) The unchanged circuit on main's bench at
c4996c5: 6.72 ps at ss (above). With attempt 1 alone the row is met at tt and ff, missed at ss,
where vg (the vint follower) sets it: 4.46 of the 5.50 ps. gm's windowed Gm,INT (blk_gm gmint_us, 2 cycles
after hold) is 6.42 uS against 7.02 at tt: the pair's common-mode response to the null sampled
with both gates at vprop is no longer taken off cycle by cycle (gm.spice's comment); the fit's
a follows it (0.00162 against 0.00187 at ss).

Holdover with the averages (bench/blk_hold.py, `python3 bench/blk_hold.py tt RUN` on branch
jitter at commit 5cafbf1's circuit, against the same on commit c4996c5): vprop's drift over
2 us unchanged (stopped high -0.244 against -0.248 mV, low -0.169 against -0.164); vint's
drift stopped low unchanged (-0.007 against -0.009 mV at vmid), stopped high -0.126 against
-0.036 mV at vmid (-0.121 / -0.136 against -0.030 / -0.050 at vlo / vhi). Stopped high the
REF window stays open until lor, and vint takes whatever current outint gives in a REF phase
at the deck's lock for those 80 ns. The deck's lock is not the loop's: its static phase error
(hold_terr_ps, -5.28 against +5.50 ps) comes from blk_cp's filter offset, measured within a few
cycles of a hold, where the averages still sit at their hold point. A design run of the same
deck with 156 lock cycles before the stop (bench/hold_long.py, stopped high, tt): vint fell
6.4 uV a cycle over the last 10 cycles before the stop (0.60 mV over the last 100), and fell
0.297 mV from the stop to 10 ns after lor, the same current (about -15 nA of outint in the
REF phase) carried on; the unchanged circuit on that deck fell 0.040 mV (its vint falling
1.1 uV a cycle before the stop). The same 156-cycle deck with the static phase error moved to
+9.6 ps (the filter's measured transfer said about 15 ps more to stop vint's fall): vint rose
1.4 uV a cycle before the stop and 0.072 mV from the stop to 10 ns after lor. Between the two
runs, linearly, vint stands still at about +7.0 ps, where the stopped-high drift comes to about
+0.007 mV (an interpolation of two design runs, not a run). So blk_hold's
stopped-high vint figure now measures how far the deck's lock is from the settled circuit's,
not a lost reference's own effect; in a loop that has settled, outint's REF-phase current at
lock is what its SW-phase charges leave, and the averages' share with vint is zero over a
cycle once settled (the twin's hold and average capacitors have no other path). Not run: a
holdover from the closed transistor loop, which would show it. At ff (`python3
bench/blk_hold.py ff RUN`, both circuits): vprop stopped high -0.442 against -0.453 mV, stopped
low -0.251 against -0.259; vint stopped high -0.235 / -0.226 / -0.255 against -0.134 / -0.121 /
-0.160 mV at vmid / vlo / vhi, stopped low -0.014 / -0.004 / -0.034 against -0.022 / -0.009 /
-0.048; hold_terr_ps -4.96 against +8.91.

## Attempt 2: the vco followers at 4 x (kept)

Change (spice/vco.spice, commit 3c95583): both followers (vint's and vprop's) at 4 x tail
current (Nt 48 fins, 120 uA at tt), input pair 32 fins, mirror 64 fins, Miller capacitor 40 fF,
output stages unchanged. The white noise of the vint follower's pair and mirror at vg goes
about as the inverse of their transconductance.

Runs: `INSKEW_WORKERS=1 python3 bench/inskew_bench.py noise --corner ss --dir
/tmp/jit/noise2_ss` (commit 5cafbf1 with this change uncommitted, the same circuit as 3c95583);
blk_vco at ss on this circuit and on commit c4996c5 (`python3 bench/blk_vco.py ss`, each in its
own run folder).

| figure | ss (attempt 1) | ss (attempts 1 and 2) |
|---|---|---|
| jitter_ps | 5.50 | 4.12 |
| vg | 4.46 | 2.57 |
| vg_white_dxdt (1/Hz) | 2.62e-15 | 0.87e-15 |
| ring | 1.67 | 1.67 |
| gm (held part) | 2.58 | 2.58 (1.00) |
| L(1 MHz) free-running, ring and vg (dBc/Hz) | -76.1 | -79.9 |

The VCO at ss (blk_vco): kpch_n12..n18 0.2126, 0.2185, 0.2168, 0.2124, 0.2180, 0.2145, 0.1911,
the unchanged circuit's the same to the fourth digit (0.2184 at n13); kpki_spread_pct 0.81
against 0.79; ring_power_mw 0.614 against 0.576 (vco and quad with loads); the tuning, KVCO_P
(0.987 GHz/V) and start_ns (0.63 against 0.60) as before. kpch_n18 = 0.1911 at ss is below
kp_over_chord_low's 0.194 on both circuits: it is main's at commit c4996c5, not this change's.

With attempts 1 and 2 together (the circuit of commit 3c95583, attempt 1 since reverted): `INSKEW_WORKERS=1 python3
bench/inskew_bench.py noise --corner C --dir /tmp/jit/...`, tt at commit 3c95583, ss at
3c95583 (its cross-check ran the deck of b8ac537), ff at b8ac537 (an ff run at 3c95583 printed
the same figures, then exited 1 on the cross-check deck, docs/failures.md, the noise bench);
(the plots docs/phase_noise_*.png are now attempt 2 alone's, below).

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 3.74 | 4.12 | 4.02 |
| gm | 2.83 | 2.58 | 3.57 |
| of it held (jitter_gm_held_ps) | 1.44 | 1.00 | 2.31 |
| vg | 2.00 | 2.57 | 1.52 |
| ring | 1.14 | 1.67 | 0.80 |
| cp | 0.60 | 0.75 | 0.48 |
| ktc | 0.41 | 0.46 | 0.36 |
| bias | 0.30 | 0.29 | 0.31 |
| pfd | 0.18 | 0.24 | 0.13 |
| div | 0.03 | 0.05 | 0.02 |
| vg_white_dxdt (1/Hz) | 5.70e-16 | 8.71e-16 | 3.13e-16 |
| L(1 MHz) free-running, ring and vg (dBc/Hz) | -82.1 | -79.9 | -84.8 |
| L(1 MHz) in loop (dBc/Hz) | -86.7 | -89.3 | -83.6 |
| noise_bw_mhz | 9.52 | 10.67 | 7.79 |

With both, the row (5 ps) was met at every corner and the stretch (4 ps) at tt only; attempt 1
is reverted (below), and the figures of the kept state are those of attempt 2 alone, at the
end of this file. The VCO at ff (blk_vco,
both circuits): kpch_n12..n18 0.2177 to 0.2227, the same to the fourth digit; kpki_spread_pct
0.663 against 0.663; ring_power_mw 1.546 against 1.480; start_ns 0.636 against 0.541. The
control path's lag at tt (bench/blk_vco_dyn.py control_lag at band 3, vint 0.3276 V, the noise
bench's lock point): 233.7 ps against 239.9 ps. Not run for this change: the logic bench, make
check (blk_vco at tt and the loop bench: the kept state's section, below).

What sets what is left: at ff gm (3.57 ps), most of it outint's (its direct white noise 2.22
ps and its held part 2.05 ps, against outneg's 1.57 and 1.08: the bench's figures of the ff
run through model.noise by hand, /tmp/jit/offline.py, not a bench figure); at ss vg and gm
alike. Through the same hand calculation a share of 1/101 in place of 1/51 (C5 3 pF) would
take gm's held part at ff from 2.31 to about 1.3 ps (about 3.5 ps in all), at twice the
averaging capacitors' 6 pF, and twice the slow load below.

A slow load on vint: each SW phase the twin of outint's hold capacitor, started from its
average, samples vint, so vint gives C4 (c5ir - vint) a cycle; while vint moves, the average
lags it by about 1/alpha cycles of its movement, and the twin takes (C4 + C5) = 1.53 pF x
vint's change: below the averaging pole (about 0.78 MHz) C3 (4.5 pF) acts as about 6 pF, above
it as before. Design run (bench/gm_vint_ramp.py, bias and gm, x = 0, vint a source ramped 20 mV
over 400 ns from cycle 100, tt): the mean current into gm's outint port -2.4 nA before the
ramp, -30.4 and -57.6 nA over its two halves, -38.7 nA in the 200 ns after it (1.53 pF would
take 76.5 nA at the ramp's rate once the average lags steadily); the unchanged circuit -3.1,
-3.8, -3.8, -3.1 nA. blk_cp's transfer, measured over a few cycles, and the loop model do not
have it.

gm's block figures (blk_gm's window, dc and range runs alone, /tmp/jit/rungm.sh, each
corner; new circuit at commit e2ed23b's gm against c4996c5's):

| figure | tt | ss | ff |
|---|---|---|---|
| gmneg_us | 95.32 / 95.41 | 71.87 / 72.05 | 124.77 / 124.82 |
| gmint_us | 6.42 / 7.02 | 4.66 / 5.30 | 8.54 / 9.16 |
| ineg_os_dyn_ua | 0.0088 / 0.0328 | 0.0093 / 0.0239 | 0.0074 / 0.0450 |
| iint_os_dyn_ua | -0.0004 / -0.0065 | 0.0012 / -0.0022 | -0.0004 / -0.0102 |
| spe_ps | 0.76 / 6.06 | -0.46 / 2.70 | 0.66 / 9.25 |
| spe_vint_max_ps | 3.11 / 6.15 | 6.51 / 3.53 | 2.81 / 9.15 |
| gmint_min_rel | 0.947 / 0.947 | 0.904 / 0.904 | 0.961 / 0.961 |

The same long run at ss (`python3 bench/gm_settle.py ss RUN 7 300`): at cycle 299 the nominal
copy's outneg and outint charges over the window 0.027 and -0.0002 uA, seed 7's 0.056 and
0.008 uA; at ff 0.051 and -0.007 uA, seed 7's 0.081 and 0.0003 uA (from 2.52 and 5.26 uA of
outneg at cycle 1).

These read the second cycle after a hold, where the averages still sit at their hold point:
the settled figures are the long runs' (gm_settle at tt above: 0.037 and -0.004 uA at cycle
299, about 5 ps of static phase error with the window's Gm at tt by the bench's formula).
gmint_us falls by 7 to 12 %: the common-mode response no longer taken off cycle by cycle (gm's
comment); below the averaging pole the correction follows the input again.

## What is left, and routes not tried (with attempts 1 and 2 together)

The stretch (4 ps) was missed at ss (4.12) and ff (4.02). Estimates by hand from the runs'
printed figures and device noise through model.noise (not bench runs): the share switches at 4
fins would cut their part of gm's direct white noise to a quarter (at ff they are 20.6 % of
Gm,INT's and 10.7 % of Gm,NEG's, at tt 11.6 % of Gm,NEG's), about 3.9 ps at ff and 4.06 at ss,
at four times their channel charge (the twins cancel it in the pairs; the twin of outint's
average takes it from vint once after each hold); a share of 1/101 (C5 3 pF) about 3.5 ps at
ff, with twice the slow load on vint and 12 pF of averaging capacitors; at ss vg (2.57 ps) and
the ring's own devices (1.67 ps) set as much as gm.

## Attempt 1 in the transistor loop, and attempt 1b (both reverted)

The loop bench (`INSKEW_WORKERS=1 python3 bench/inskew_bench.py loop --corner tt --dir DIR`),
four design runs at tt: main at commit c4996c5; attempt 1 alone (the tree of commit 5cafbf1);
attempts 1 and 2 (run at commit 12e0ea6, the circuit of 3c95583); attempts 1b and 2 (run at
commit 3f6f794):

| figure | main | attempt 1 | attempts 1 and 2 | attempts 1b and 2 |
|---|---|---|---|---|
| freq_err_ppm (row at most 100) | 41.7 | 153.6 | 148.6 | 488.3 |
| phase_err_ps | 2.75 | -80.0 | -77.5 | 88.0 |
| spur_dbc | -73.9 | -64.6 | -65.0 | -59.9 |
| model_err_pct (row model_error, at most 20) | 9.11 | 35.09 | 33.95 | not printed (never settled within 10 %) |
| settle_tr_ns (the model's) | 43.8 (47.8) | 71.7 (47.8) | 71.7 (47.8) | - |
| power_mw | 1.003 | 1.004 | 1.056 | 1.051 |

Attempt 1 breaks freq_err_ppm and model_error at tt, so it is reverted (commits 36892c1 to
c3142db revert e2ed23b, b5de385, 5cafbf1, 3f6f794, f5cd94f). The cause that the runs point to,
not proven by a run of its own: the twin of outint's average on vss loads vint with 1.53 pF
below the averaging pole (bench/gm_vint_ramp.py above); while vint moves through the lock
the loop holds vprop off so that Gm,INT feeds it (about 58 nA at the ramp's rate, about 9 mV
of VP through 6.4 uS, about 56 ps of phase error through Gm,NEG and the pump), and the tail
of the lock is set by the 51-cycle pole, which the model does not have.

Attempt 1b (commit 3f6f794): outint's two averaging capacitors on vint instead of vss. The
twin's load went (bench/gm_vint_ramp.py at tt: -2.12 / -4.89 / -4.88 / -2.66 nA against -2.38
/ -30.35 / -57.55 / -38.70), but in the loop it was worse (table): with its bottom plate on
vint, C5I's top is a switched node (each share moves it by alpha of its sample's distance),
so each cycle's share couples the sample's deviation into vint through 1.5 pF, and the loop
never settled in its run. Reverted with attempt 1.

What a next try at gm's held noise needs: the average kept off vint at low frequency and its
shares kept off vint at every cycle (a twin whose reference is not taken from vint through
1.5 pF of switched capacitance, or a buffered copy of vint for it), the loop model given the
averaging's pole, and the benches that read gm within a few cycles of a hold made to read it
settled (docs/failures.md, bias and gm).

## The kept state: attempt 2 alone (gm as on main)

Runs: `INSKEW_WORKERS=1 python3 bench/inskew_bench.py noise --corner C --dir /tmp/jit/noise5_C`
at commit c3142db (main's gm and noise bench, attempt 2's vco, the cross-check deck's fix); the
plots docs/phase_noise_tt.png, _ss.png, _ff.png are these runs'. Each exited 0.

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 5.93 | 5.63 | 7.12 |
| gm | 5.40 | 4.61 | 6.88 |
| vg | 2.01 | 2.59 | 1.52 |
| ring | 1.15 | 1.68 | 0.80 |
| cp | 0.60 | 0.74 | 0.48 |
| ktc | 0.41 | 0.46 | 0.36 |
| bias | 0.31 | 0.29 | 0.31 |
| pfd | 0.18 | 0.24 | 0.13 |
| div | 0.03 | 0.05 | 0.02 |
| L(1 MHz) free-running, ring and vg (dBc/Hz) | -82.1 | -79.9 | -84.8 |
| L(1 MHz) in loop (dBc/Hz) | -85.3 | -88.1 | -82.0 |
| noise_bw_mhz | 9.42 | 10.51 | 7.91 |

The loop bench at tt with attempt 2 alone (`INSKEW_WORKERS=2 python3 bench/inskew_bench.py loop
--corner tt --dir /tmp/jit/loop2_tt`, commit ba5c2fb, the circuit of c3142db), main's at
c4996c5 beside it: freq_err_ppm 21.3 (41.7), phase_err_ps 5.20 (2.75), spur_dbc -73.4 (-73.9),
power_mw 1.053 (1.003), model_err_pct 9.11 (9.11), settle_tr_ns 43.8 (43.8; the model's 47.8).

The VCO at tt with attempt 2 (`python3 bench/blk_vco.py tt` in its own folder, commit c3142db):
kpch_n12..n18 0.2140 to 0.2211, kpki_spread_pct 0.60, ring_power_mw 0.924, KVCO_P 1.111
GHz/V, start_ns 0.51 (main's not run at tt here).

Main at commit c4996c5 on the same bench: 6.72 ps at ss (gm 4.61, vg 4.49; tt and ff not run
at that commit; at f2f58e7 6.52 and 7.38). The row is unmet at every corner; gm's held noise
(docs above: about six times its direct part in power) sets it, and attempt 1's route to it
broke the loop.
