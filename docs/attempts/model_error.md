# model_error: the model against the transistor loop on a 200 ps phase step

Row of the specification: at most 20 % at every corner (bench loop). Missed at tt in make
check at commit 21fe49e (.ci/run on a clean clone): 20.05 / 18.3 / 9.2 % at tt / ss / ff. At
commit bfa0597 the same row gave 10.0 / 18.3 / 9.1 %.

## Analysis (before attempt 1)

model_err_pct is the larger of two parts (Inskew architecture, section Model; model/figures.py,
model_error): the worst-cycle difference of e[n] over the run as a share of the first error,
and the difference of the times to settle within 10 % as a share of the transistor's. At tt
the first part is 6.3 % at both commits; the second moved from 10.0 to 20.05 %: the
transistor loop settles within 10 % at 39.8 ns at both commits, the model at 43.8 ns at
bfa0597 and 47.8 ns at 21fe49e. Both settle times are fb-edge times, so this part moves in
whole reference cycles, 4 ns of a 40 ns settle, 10 % a cycle. Between the two commits the
loop's fit changed by the ring benches' sizing (50 steps a cycle or more in every frequency
run; KVCO_P at the loop's band 1.1124 against 1.1182 GHz/V, 0.5 %), and the model's error
crosses the 10 % band one cycle later. The loop's zero (f_z 0.64 MHz at tt) leaves a slow
tail near that band, where a trajectory within 6.3 % of the step can cross it cycles apart.

Not yet tried, in the order they will be: (1) the settle time read between cycles (the 10 %
crossing interpolated on |e[n] - e_end|, the same definition at a finer resolution), judged
at the three corners before and after; (2) the model's damping against the transistor loop's
at tt (the fitted KVCO_P and the filter's a and k1 at the loop's operating point).

## Attempt 1: the model against the transistor loop's state, cycle by cycle

Data: offline from the loop data of make check at commit 6ec904a (each corner's command.log,
fit.json and loop/loop.dat: fb, refd, vint, vprop and q0 of the closed-loop run). The
transistor loop was not run again. Block runs, where named, were run outside signoff at the
corner (bench/spicerun.py, corner_env) on the leaves of commit a1f2db0, which equal those of
6ec904a (lf_transfer_amp gave the CI run's k1 and lf_a_10mv to the last digit).

### What was compared (per reference cycle, same start as the loop bench)

- Proportional path. The charge onto C1 + C2 each cycle (C12 x the step of vprop, plus what
  Gm,NEG took over the REF phase at the last vprop, from the fit's I-V) against Icp x e:
  1.018 / 1.019 / 1.069 x Icp e + 0.08 / 0.03 / -0.04 fC over cycles 1 to 15 at tt / ss /
  ff, so k1, Icp, C12 and Gm,NEG agree. The first pulse does not: 8.9 against 6.0 fC at tt
  (7.7 / 6.1 at ss, 11.8 / 7.0 at ff); a start effect of the transistor run, see below.
- KVCO_P and the control lag. A least-squares fit of the ring's frequency over each q0
  period to vprop (delayed) and vint: 1.120 / 0.766 / 1.140 GHz/V at a best lag of 280 / 420 /
  160 ps, against the fit's 1.112 / 0.983 / 1.149 and 241 / 450 / 139 ps. ss departs: see
  cause 1.
- Integral path. vint's step over each cycle against vprop - vdd/2 of its REF phase, cycles 4
  to 13 (past the run's own start transient): a = 0.00222 / 0.00137 / 0.00367 and c =
  -2.7 / 0.0 / -8.0 uV a cycle, against the fit's a of 0.00323 / 0.00246 / 0.00382: see
  cause 2.
- Start frequency. The ring's frequency less what vprop - vdd/2 and vint's move explain:
  about -420 / -230 / -980 ppm from the measured open-loop start frequency through the whole
  run. See the open items.

### Causes found in the model, and what was changed (commit d966365)

1. KVCO_P of the wrong band at ss. The loop bench's fit measures KVCO_P only in the band
   nearest 4 GHz (band 1 at ss); the logic chose band 2, and the fit gave it band 1's
   0.983 GHz/V. Band 2 at the loop's lock point gives 0.7768 GHz/V (blk_vco.kvcop_runs,
   2.6 s of ngspice CPU). Change: bench/loopbench.py measures KVCO_P of the chosen band at
   its lock point after the logic's choice (two VCO runs, 2.4 / 2.6 / 3.1 s of ngspice CPU at
   tt / ss / ff) and sets it in the fit (Params.set_kvco_p). At tt and ff the band is the
   same and the figure moves by 0.02 % and 0.3 % (1.1126, 1.1522 GHz/V).
2. a from a fit that includes a start-up transient. lf_a_10mv fits three REF phases, the
   first of them right after the preset, where gm's integral output carries a transient (tt:
   vint fell 15.7 uV at VP = -0.9 mV; the later REF phases give about 13.5 fC/V through the
   ammeter). Over every REF phase after the first (REF 1..5, VP 0 to 40 mV) the same run gives
   a = 0.00229 / 0.00140 / 0.00375 and c = -2.55 / -0.82 / -6.71 uV, within 2 to 3 % of the
   transistor loop's a. Change: bench/blk_cp.py prints lf_a_upd and lf_c_upd_uv from that
   run (no new simulation) and lf_a is lf_a_upd; model/fit.py takes a from lf_a_upd and
   vint's step at VP = 0 (vint_step0) from lf_c_upd_uv in place of the DC sweep's offset.

One point of the rating off the corners (tt process, 0.665 V, -40 C, R +20 %, C -20 %; the
amplitude run and the two KVCO_P runs outside signoff with sr.at): lf_a_upd 0.002374 (the
40 mV reading 0.002375, the 10 mV reading 0.003442: the same bias), lf_c_upd_uv -2.99 uV,
and KVCO_P of band 3 at vint 0.33 V 1.341 GHz/V; both runs ran to their end.

### Figures before and after

`python3 bench/merr_offline.py CORNER FOLDER --measure BLOCKS.json` with the files of commit
d966365 (FOLDER the corner's copy of the CI run; --measure runs lf_transfer_amp and the two
KVCO_P runs at the corner and rebuilds the fit from the CI fit.json with them). model_err_pct
(worst-cycle part, settle part; transistor and model settle times):

| corner | before (the CI run's fit) | after (rebuilt fit) |
|---|---|---|
| tt | 20.05 % (6.27, 20.05; 39.8 / 47.8 ns) | 20.06 % (5.69, 20.06; 39.8 / 47.8 ns) |
| ss | 18.28 % (13.44, 18.28; 43.8 / 35.8 ns) | 3.82 % (3.82, 0.00; 43.8 / 43.8 ns) |
| ff | 9.19 % (9.19, 8.33; 47.8 / 51.8 ns) | 8.45 % (8.45, 8.33; 47.8 / 51.8 ns) |

The row still misses at tt: the model settles two cycles after the transistor loop (47.8
against 39.8 ns), a settle part of 20.06 %. These are offline figures; the loop bench
has not run with this commit.

### Open: the transistor run's start, not the model (not changed in this attempt)

The residual at tt and the slow tail at ff come from two effects of the loop bench's start,
each found in the data and not in the model's equations:

- The start frequency (design review DR14) is measured by an open-loop run with cp_en = 0,
  and that run's vref is 1.2 mV higher than the closed-loop deck's over the same 3 to 5 ns at
  tt (0.35187 against 0.35065 V; a 30 ns rerun of that open-loop deck at tt with vref
  recorded, 162 s of ngspice CPU), and still settling: 0.35173 / 0.35135 / 0.35101 V over 3
  to 11, 11 to 20 and 20 to 30 ns, the ring falling from 4.00074 to 3.99864 GHz with it.
  So the closed-loop ring starts about 420 ppm (tt) below the frequency the model is given
  and keeps moving while vref settles.
- The first pump pulse puts 1.5 / 1.3 / 1.7 x Icp e onto the filter (tt, ss, ff); the later
  pulses agree within 2 to 7 %.

A check of their size, not a fix: the rebuilt model given both (start frequency moved by
-420 / -230 / -980 ppm, the first pulse's extra charge 2.9 / 1.6 / 4.8 fC on vx) follows the
transistor's e[n] within 2.68 / 1.34 / 2.67 % of the step (the worst-cycle part); the settle
part stays 10.05 / 0.00 / 8.37 %, since it moves in whole cycles (10 % a cycle at tt). Both
figures use the transistor run to set the start, so they are not the model's and are not a
row's figure. Next attempt: start the loop run with vref settled and the open-loop run in
the closed-loop deck's state (pump enabled, its pulses off), and find the first pulse's extra
charge; both change the loop bench's start, which needs the lead's word and a loop run.

### Effect on the other figures (not run here)

a falls by 29 % at tt and 43 % at ss, so the model's f_z and gm's slew of vint fall with it.
A rough check from tests/cases/fit_tt.json and fit_ss.json with a replaced (the model's
dynamics at N = 12, 15 and 18, pump code 8 at tt and 10 at ss for every N, not the codes the
logic picks): bandwidth moves by 1 to 2 %, peaking by about -0.2 dB (to 0.47 dB at tt,
0.28 dB at ss), f_z from 0.62 to 0.44 MHz at tt. The logic bench on a scratch copy with a and vint_step0 replaced in
both fits gave 16 cases, 1 failure: l4_drift_beyond_range_relocks lost lock at a drift of
151 MHz, inside the 347 MHz vint can take down to vlo (as with C3 = 8 pF on the old a:
Design failures, section dtlf). The committed fits (make model at commit a385568) were not
regenerated: make logic on this branch gives 16 cases, 0 failures with them, and they hold
the old a. lock_us and the blocks bench's bandwidth rows were not run with the new fit.

## Attempt 2: the loop run's start settled, and C3 on the true a (commit 57f8f58)

What was changed:
- bench/loop.py: the loop deck's bias levels start from the solved operating point. The
  deck's last .ic line had set vref to vdd / 2 over the solved value, so vref settled
  through its slow RC over the whole run (the drift of the first effect above). The
  operating point is solved with the pump off for the open-loop runs and with it enabled
  (idle) for the closed loop, so each run starts settled.
- spice/dtlf.spice: C3 from 6 to 4.5 pF (Design failures, section dtlf): on the true a the
  logic bench's L4 ramp had lost lock at 151 MHz. tests/cases/fit_tt.json and fit_ss.json
  regenerated by make model at that commit (make logic: 16 cases, 0 failures; the L4 ramp
  holds lock to 413 MHz of the 344 vint can take down to vlo).

Judged by `make model CORNER=tt`, `make model CORNER=ss` and `python3 bench/inskew_bench.py
loop --corner ff --dir /tmp/lp_ff`, at commit 57f8f58 (outside signoff, six jobs on the 8
cores):

| corner | model_err_pct | worst-cycle part | settle part | settle, transistor / model (ns) | lock_transistor (ppm) |
|---|---|---|---|---|---|
| tt | 20.07 | 6.16 | 20.07 | 39.8 / 47.8 | 44.2 |
| ss | 3.65 | 3.65 | 0.00 | 43.8 / 43.8 | 26.4 |
| ff | 8.21 | 8.21 | 0.02 | 47.8 / 47.8 | 46.1 |

Why it falls short at tt: the model still trails the transistor loop by 4 to 11 ps over
cycles 1 to 4 (187 / 160 / 131 ps against 183 / 148 / 118), the second effect above (the
transistor's first update is larger than every later one), and its e[n] then crosses the
10 % band two cycles later. lock_transistor rose with f_z (23 to 44 ppm at tt, 17 to 46 at
ff; at most 100): the type-2 tail goes as f_z squared (Design failures, section dtlf).

## Attempt 3: the loop run's reference starts a cycle early (met)

What was changed (bench/loopbench.py): the closed-loop run's reference starts at its earliest
cycle after 0.3 ns instead of at the first edge the PFD answers. The edges before that one
have their delayed copy come before the divider and PFD leave reset, so the PFD still
answers the same edge first and the first phase error is the same 200 ps; but the filter's
phases and gm's sampled offsets have run a cycle by then, as they have before every later
update. The start clamps let go at the same time as before (reset release, or 50 ps before
the first answered edge if earlier). This is the second effect above: the first update had
put 1.5 / 1.3 / 1.7 times Icp x e onto the filter, because its REF phase was the first after
about 5 ns without phases (as in the filter's own amplitude run, whose first REF phase after
the preset the fit now leaves out).

Judged by `python3 bench/inskew_bench.py loop --corner C --dir /tmp/lq_C` for tt, ss and ff,
side by side, at commit d02d6df with this change (committed after the runs, unchanged):

| corner | model_err_pct | worst-cycle part | settle part | settle, transistor / model (ns) | lock_transistor (ppm) | phase error (ps) |
|---|---|---|---|---|---|---|
| tt | 9.10 | 5.76 | 9.10 | 43.8 / 47.8 | 25.1 | 4.1 |
| ss | 2.12 | 2.12 | 0.01 | 43.8 / 43.8 | 54.9 | -8.9 |
| ff | 9.58 | 9.58 | 0.01 | 47.8 / 47.8 | 35.1 | 10.2 |

The first cycles now agree within 2 ps at tt (187.6 / 160.3 / 131.6 ps against the model's
186.2 / 158.5 / 129.8). The row is met at every corner; what remains is the tail, where the
transistor loop settles to its own static phase error (+5 ps at tt) and the model undershoots
to -8.5 ps and returns slowly. The closing note of issue 6 gives the figures of make check.
