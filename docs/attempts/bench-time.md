# Bench time: the blocks bench against the architecture's 8 CPU-minutes a corner

Not a row of the specification: the budget is the Inskew architecture's (section Budgets,
"Bench time": blocks 8 minutes a corner with the model and the RTL lock runs, each bench x
corner a single-thread job, 180 CPU-minutes in all). It is kept here with the rows because
issue 6 asks for every bench inside its budget and the key bench-time stands on
signoff/pending until it is met. CPU time below is the whole bench's (ngspice, Icarus, the
two worker processes and the bench's own Python), as the bench's last line prints it.

## Attempt 1: first guesses, run sizing and exact repeats (commits accd450 to 15b0bd2)

What was changed, one leaf bench at a time, with every printed figure kept:
- bench/blk_gm.py: every deck's operating point starts from .nodeset values of smaller decks
  of the same frames (the nominal bias and gm at each supply, then each seed's copies); the
  16 seed copies run in two decks of 8. Direct Newton instead of dynamic gmin stepping.
- bench/blk_vco.py, blk_drift.py: first guesses from the nearest solved operating point; a
  deck already run word for word is not run again; each frequency run sized on a guess of
  its own frequency at 50 steps a cycle or more (the older runs had 28 to 51); the drift
  runs only the bands that decide the band search's choice.
- bench/blk_cp.py: the code sweep in finer steps (continuation instead of gmin stepping);
  one analog operating point per rscale.
- bench/blk_pfd.py, blk_div.py: the R-and-C-apart PFD runs simulated only when their
  expanded deck differs from the corner's; the divider's tail after release 8 to 5 ck.
- model/loop.py, tests/logic/harness.py: the lock runs' Python per tick (lock_runs.json
  identical): 50 to 57 s down to 17 to 22 s of CPU for the seven lock runs.

Judged by: `python3 bench/inskew_bench.py blocks --corner C --dir DIR` for tt, ss and ff side
by side with a loop run at ff (8 busy cores, as in CI), commit 15b0bd2: 638 / 588 / 663 s of
CPU at tt / ss / ff (389 / 356 / 427 s wall), against 653 / 587 / 736 s in CI at commit
bfa0597 and 976 s at ff at commit accd450 run beside four other jobs (CPU time of the same
run moves by 10 to 30 % with the machine's load). Of the 663 s at ff: the ring 192, the pump
and filter 247, bias and gm 87, the divider 43, PFD and phases 45, the lock runs and the
bench's Python the rest. Figures against bfa0597: every figure printed; the ring's KVCO_P
family within 2.2 % (its numerical resolution, shown by 51 steps a cycle against 50), the
drift margins corrected by up to 4.9 mV (the older runs were under 50 steps a cycle), peaking
within 3 %, the rest within 1 %.

Why it fell short: the pump and filter decks (lf_leak three times, lf_transfer_amp,
cp_qwidth: 170 to 200 s) and the PFD and divider decks are bound by their largest step (5 ps,
T/20), and every coarser step, B-source clock or option set tried stopped on "timestep too
small" at ff, where Newton fails at every step down to 1e-23 s (docs/failures.md, sections
pfd, lockwin and nonovl; div). What is left is transient device evaluation at about three
Newton iterations a step. Cutting further needs that stop's cause found, so that the filter
and PFD decks can take 10 to 20 ps steps between edges (lf_transfer_amp at tt gave figures
within 0.16 % at a 20 ps step with breakpoints at the edges, but lf_leak stopped there).

## Attempt 2: the matrix solver, the loop's first open-loop run (commit 57f8f58)

What was changed:
- bench/spicerun.py: every deck runs with KLU unless it names its solver or holds a .noise
  analysis (ngspice's KLU breaks .noise). The top deck spends 91 % of its time in the
  devices' load (ngspice's rusage: 19.2 of 21.0 s of a 3 ns run at tt, 4.05 Newton
  iterations a time point) and most of the rest factoring the matrix; KLU factors it in
  about a tenth of Sparse 1.3's time, with the same time points and node voltages within
  3 uV (10 ns of the loop deck at tt: 62 against 73 s).
- bench/blk_gm.py: gm's decks keep Sparse 1.3: with KLU gm_dc took 22389 Newton iterations
  and 104 rejected time points against 969 and none (docs/failures.md, bench time).
- bench/loopbench.py: the first open-loop run, which only refines vint, stops at 7 ns
  instead of 11 (its frequency from 16 ring cycles; the second run still measures the start
  frequency over 3 to 11 ns).
- The ff first rung's stop was searched again (twelve option and step variants, each rerun
  at 5 ps; docs/failures.md): not cured, so ff's loop decks still run at 4 ps.

Judged by (design runs outside signoff, four to six jobs on the 8 cores):
- `python3 bench/inskew_bench.py blocks --corner tt --dir /tmp/bt_tt` at commit a1f2db0 with
  the solver change: 541 s of CPU (314 s wall) against 742 s in make check at commit 6ec904a.
  Every printed figure within 0.4 % of that run's, but the two pump-leak figures near their
  numerical floor (lf_leak_pct 0.0049 to 0.0056 %, lf_leak_pct_rc 0.023 to 0.0077 %, limit
  1 %).
- `make model CORNER=tt` and `CORNER=ss` and `python3 bench/inskew_bench.py loop --corner ff`
  at commit 57f8f58: the closed-loop deck took 1283 / 1216 / 1568 s of CPU at tt / ss / ff
  (1476 / 1420 / 1734 s in make check at 6ec904a), the two open-loop runs 93 / 98 / 161 s
  (166 / 165 / 252), and the loop bench at ff 1952 s in all (2274).

Why it falls short: the closed-loop run alone is 200 ns of the whole top deck at 5 ps (4 ps
at ff), 40000 time points at about four Newton iterations each, and the devices' load is 91 %
of it: 1216 to 1283 s at the first rung and 1568 s at ff, against a budget of 1500 s for the
whole loop bench with its fit runs (about 250 to 350 s). The 200 ns cannot shrink: the
specification's limits file averages lock_transistor over the last 100 ns, and the loop
settles for about 100 ns at ff before that window. The blocks bench is 13 % over at tt on a
lightly loaded machine. Final figures of this attempt: make check in the closing note of
issue 6.

## Attempt 3: the model's Python, the loop bench's fit (commits 0965299 to c008fb9)

What was changed:
- model/loop.py: the closed-loop transfer H(z) = C (zI - A)^-1 B is solved for all 1,500
  frequencies at once by Cramer's rule in place of one numpy.linalg.solve a frequency. The
  blocks bench's main process spent 22 s of CPU at tt in model/figures.py's trim_target (50
  bisection steps x 7 N, each a bandwidth over 1,500 frequencies: 526,500 small solves); now
  about 0.7 s. H moves by at most 1.1e-13 of itself over 200 random loops (a design run
  against commit 281192a's code), and the printed bandwidth, peaking, f_c, f_z, KVCO_P /
  KVCO_I and vint of every N and the trim target (D_T) are equal to six digits, recomputed
  from this attempt's tt and ff fits with both codes.
- bench/inskew_bench.py: numpy's BLAS and LAPACK run on one thread in the bench and every
  process it starts (OPENBLAS_NUM_THREADS, OMP_NUM_THREADS, MKL_NUM_THREADS = 1 unless set).
  The first version of the change above, a stacked numpy.linalg.solve, took 21 s of CPU for
  3.7 s of wall time in OpenBLAS's threads (1.7 s with one thread).
- bench/loopbench.py (the loop bench's fit): gm's window run only when gm's DC sweep gave no
  I-V (the model reads the sweep's curve and takes the window run's Gm only without it), and
  the pump's code sweep alone (its match and power sweeps feed no input of the model;
  bench/blk_cp.py pump_dc(match=False)). At ff these runs took 15.0, 1.7 and 1.7 s of CPU.

Weighed and not done:
- Two decks of one frame merged into one deck with copies (lf_leak and its two R-and-C-apart
  runs): the filter decks are bound by their largest step, not by their number. lf_leak at tt
  (rusage of its deck): 1946 time points over 8.85 ns, 1889 of them accepted at the 5 ps
  largest step, 5153 Newton iterations (2.65 a point), 22.0 of 24.8 s in the devices' load.
  A deck with both copies takes the same time points with twice the devices: no saving.
- Shorter stops and start-up: lf_leak ends 70 ps after its window, lf_transfer_amp 0.1 ns
  after its last sample, cp_qwidth at the end of the last pulse's charge window, pfd_gain
  0.5 ns and pfd_lock 1.7 ns after their last delayed reference edge (pfd_lock reads its
  flags at 1.6 ns). The first 2.8 ns of lf_leak and lf_transfer_amp hold the start of the
  clocked leaves and a whole SW phase before the first REF phase, which the measured cycles
  need; only the first 0.8 ns is settling from zero.
- ibgm loaded by gm's diode alone in the pump's own decks (16 s less at tt): it moved
  cp_q_err_pct by 13 % (docs/failures.md, cp and dtlf), so the whole gm leaf stays.
- The loop bench's fit without the ring's power run p4g (2.7 s at ff): it moved vco_lag, a
  model input, by 0.17 % (docs/failures.md, vco and quad), so p4g stays.
- The loop bench's fit with only the bands the band search at N = 16 visits (three steps
  and a neighbour: at most four of the eight rows; an estimated 35 s of the 75 s the tuning
  table took in a loop bench run at ff made before this attempt): the logic's choice is
  made by the RTL in its own process from the fitted rows, so the rows would have to follow
  the model's copy of the search (model/figures.py search_band) and be checked against the
  RTL's choice afterwards. Not built in this attempt.

Judged by `python3 bench/inskew_bench.py blocks --corner C --dir DIR`, the tree of commit
281192a (main) and this branch side by side, nothing else of this attempt running, the
figures compared by `python3 bench/cmp_figures.py BEFORE.log AFTER.log`:
- tt, this branch at commit 1bd0596: 631 s of CPU before (366 s wall; 606 s in its child
  processes, 25 s in the bench's own process; ngspice 582.9 s over 207 runs), 595 s after
  (335 s wall; 593 s and 2 s; ngspice 571.4 s over 207 runs). All 260 printed figures equal
  as printed (six digits), and the trim target's comment line (D_T = 191.9).
- tt, an earlier pair, this branch at commit b3fb65e (the stacked solve): 575 s before (332 s
  wall; 550 s and 25 s; ngspice 526.2 s), 553 s after (307 s wall; 549 s and 4 s; ngspice
  530.6 s). All 260 figures equal.
- ff, this branch at commit 3e3e30e (its blocks bench the same as b3fb65e's), run alone:
  586 s of CPU (347 s wall; 583 s and 3 s; ngspice 560.4 s over 185 runs), against 575 s
  (358 s wall; 552 s and 23 s; ngspice 526.0 s) for 281192a run after it beside the loop
  fit below. All 260 figures equal; both retried lf_timing and lf_transfer_amp at the
  ladder's second rung (step x 0.8), as before.
- ff, this branch at commit 1bd0596, run alone: 570 s of CPU (339 s wall; 568 s and 2 s;
  ngspice 549.7 s over 185 runs). All 260 figures equal to those of 281192a's ff run above,
  the trim target too (D_T = 205.0); the same two retries.
- The loop bench's fit at ff (a design script that runs bench/loopbench.py's fit_data, the
  fit, and the logic at N = 16 as its run() does; not the loop bench itself): every one of
  the fit's 456 values equal, the logic's choice equal (band 5, code 7, D = 70); the runs
  no longer made took 18.4 s of CPU in the run of 281192a (gm_window 15.0, cp_match9 1.7,
  cp_match10 1.7). Totals 200.2 s of CPU at 281192a (ngspice 195.5 s, 72 runs) and 213.6 s
  at commit 5e63bd4 (209.8 s, 69 runs): the 68 runs the two have in common took 177.1 s in
  the first and 209.8 s in the second, both beside the ff blocks run of 281192a for most of
  their time.
- The same fit at a point off the corners (tt models, 0.68 V, 90 C, R x 1.1, C x 0.9), the
  trees of 281192a and c008fb9 side by side: the fit's 456 values equal, the logic's choice
  equal (band 3, code 9, D = 53); 174.1 s of CPU before (ngspice 170.4 s) and 159.6 s after
  (155.8 s); the runs the two have in common took 155.5 and 155.8 s, the runs no longer
  made 14.9 s (gm_window 13.3, cp_match9 0.9, cp_match10 0.8).

Why it falls short: the bench's own Python is now 2 to 4 s a corner where it was 23 to 25 s,
and the loop bench's fit makes 18 s less of runs at ff, but ngspice is 526 to 583 s of the
blocks bench at tt (the same 207 decks in every one of these runs, word for word but for
their folder in the pair of 1bd0596: their CPU moves by 10 % with what else runs on the
machine) against the 480 s budget for the whole bench.
The rest is the same as after attempt 2: the filter, pump and PFD decks are bound by the
5 ps largest step that ff needs, and every deck spends about nine tenths of its time in the
devices' load at 2.6 to 3.8 Newton iterations a point. A further cut needs either the ff
stop's cause found (attempt 1) or fewer device evaluations in the decks, which the loads of
the next stage (the gm leaf on the pump's ibgm and vref, this attempt) do not allow without
moving figures.

## Where it stands (make check at commit fd8d2e5)

Every bench is now inside the architecture's budget a corner, and the row is off the pending
list: blocks 375 / 346 / 407 s of CPU at tt / ss / ff (gm's 16 mismatch seeds moved to the
spread bench with design review R3-1), the loop 983 / 937 / 1117 s (at ff its runs still
ran at the second rung, step x 0.8, after the first open-loop run stopped), noise 243 / 223 / 257 s, quad 186 / 172 / 186 s, spread 233 / 208 /
287 s; the whole of .ci/run took 33 minutes 12 s on 8 cores. Why the loop's CPU fell from 1551 /
1518 / 1910 s at commit 342d016 was not analysed.
