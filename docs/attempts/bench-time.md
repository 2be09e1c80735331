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
