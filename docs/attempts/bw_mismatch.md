# bw_mismatch_low, bw_mismatch_high, peaking_mismatch (design review R3-1)

The rows: over the spread bench's 16 fixed mismatch seeds (a delvtrand of sigma 10 mV on every
device instance of bias, gm and cp) and N = 12..18, the least bandwidth at least 7 MHz, the
greatest at most 13 MHz, the greatest peaking at most 2 dB, at every corner. static_phase_die
and lock_time_mismatch stand on the same spread and are recorded with them.

## Analysis

The bandwidth goes as f_c = Icp R_eff KVCO_P / (2 pi N). The trim counts the ring at vint =
vlo and vhi (D = KVCO_I V_D M / (N fref)) and holds I(code) x D, so it sets Icp = const x N /
(KVCO_I V_D) and the bandwidth follows (Icp R_eff / V_D) (KVCO_P / KVCO_I). The ring makes
the second factor 1/5 by construction (L1); the first is what mismatch moves, and the trim
does not see it. With bias's replica, Icp R_eff / V_D = (1/2) (Gm_replica / Gm,NEG) (T /
T_REF) x M(code), M the pump's mirror ratio from ibcp to its UP and DN at the code.

Budget. The worst of 16 normal draws lies about 1.77 sigma from the mean. The nominal loop
after design review R3-7's window (blocks, design runs at commit cea40c3) spans 9.67 to
10.77 / 9.54 to 11.24 / 9.32 to 10.51 MHz at tt / ss / ff over N, so a die may scale the
bandwidth by at most 13 / 11.24 = 1.157 (ss) and at least 7 / 9.32 = 0.751 (ff): sigma of Icp
R_eff at most ln(1.157) / 1.77 = 8.2 % rms (the architecture's 4 % was set on the wider
nominal spread before R3-7). At make check of commit d53ed71 Icp R_eff spread 60.7 / 48.9 /
67.7 % rms; at tt the pump current at the code of N = 16 ran from 3.9 to 56 uA over the
seeds (nominal 29.7 uA), DN over UP from 0.27 to 2.74.

Where it comes from (the spread bench's breakdown at tt, make check at commit d53ed71):
ibcp / (vhi - vlo) 30.5 % (the replica's pair offset, 10 to 14 mV against its 50 mV drive,
and its mirrors); the pump's own ratio M(code) the rest, about 52 % (three cascaded,
undegenerated mirror stages in weak to moderate inversion, each one instance with one 10 mV
draw, where a 10 mV step moves a current by 25 to 35 %; UP from a replica loop whose 1/12
replica devices draw their own offsets); Gm,NEG with its own bias 13 %.

Three routes were named by the review. Each is taken below by analysis and one design run.

## Attempt 1: route c, a trim step that measures the proportional gain itself

What: open loop, vint held, an UP pulse of k ring cycles each reference cycle: the pump's mean
current Icp k / N holds VP = Icp R_eff k / N against Gm,NEG, and the frequency moves by
KVCO_P VP = 2 pi k f_c whatever N. Counting clk_div over M reference cycles with and without
the pulses would give the code directly, every term of the spread included.

Design run: bench/decks/spread_lf.sp with the pump's UP pulse repeated every reference cycle
(one ring cycle at 4 GHz, 250 ps, 0.4 ns into each REF phase), code 8 (the logic's code at
N = 16, tt), 30 cycles, the nominal die at tt (a script in /tmp driving run_deck on a copy of
the deck; commit cea40c3). VP settled at 42.1 mV in 4 cycles (Icp R_eff k / N = 29.7 uA x
21.5 kohm / 16 = 40 mV): KVCO_P 1.13 GHz/V gives 47.7 MHz, f_c = 7.6 MHz.

Why it falls short: VP must stay inside gm's linear range (+-50 mV within 5 %, spice/gm.spice)
for the step to read the small-signal R_eff, so k <= 1 at the codes in use, and the frequency
moves by at most about 1.2 % of 4 GHz. clk_div then moves by M x 47.7 MHz / (N fref) = 3.05
counts in 256 reference cycles at N = 16 (2.7 at N = 18). A count within 2.5 % needs about
40 counts, M = 3,350 cycles, 13.4 us: more than the 10 us lock row alone, where the trim now
takes 2 x 288 cycles. Counting ring cycles instead (the divider's Johnson state sampled on
clk_ref at the count's end: 6 to 8 states a divided cycle) would give about 20 to 24 counts in 256
cycles; it needs the divider's state as a new port, a synchroniser of a Johnson code and a
new trim sequence in the logic and the model. Not built; the route that would cancel every
term of the spread, recorded here as the one left.

## Route a, a current copier of Gm,NEG itself: analysis only

What it would give: I0 sampled from Gm,NEG's own output at V_D, so Icp R_eff = V_D T / (2
T_REF) whatever Gm,NEG is; what is left is the pump's own ratio M(code) from ibcp to its UP and
DN. Its bound, read from the spread bench's per-seed printout at tt (python3
bench/inskew_bench.py spread at commit 9595825, the cp of make check at d53ed71): Icp / ibcp at
code 8 spread 72.2 % rms over the seeds (0.27 to 2.41 of the mean), so a perfect copier alone
would have changed nothing that matters; with the pump of attempt 2 it would leave 2.55 % (tt)
and 3.08 % (ss). gm cannot also give a third phase each cycle (its REF phase is the filter's,
its SW phase samples its null), so the copier needs a second transconductor of its own,
whose gain mismatch to Gm,NEG comes back; not built.

## Attempt 2: route b, the pump's current path (spice/cp.spice; branch r31-pump, commit dc1b2c8)

What was changed: one mirror stage from ibcp to DN in unit devices: 33 diode half units of one
fin, each with two 150 kohm x rscale source resistors; DN and UP arrays of 44 unit lines each,
every unit degenerated by 150 kohm x rscale (slvt NMOS, lvt PMOS, L = 40 nm); the code as I =
ibcp x 2K / D with D = 33 / 29 / 25 / 22 (c0, c1) and K = 16 / 28 / 49 / 85 (c2, c3), each step
1.149 within -1.1 to +1.5 %; each group switched by its own drain switch (dummies where always
on); UP's replica loop on 16 + 16 half units with copies of the group and steering switches.
cp grew from 76 device lines to 263 (and 165 resistors).

Runs (on branch r31-pump, the cp of dc1b2c8 with the rest of commit 9595825, so the old
nonovl): the spread bench at tt and ss (python3 bench/inskew_bench.py spread --corner C); at tt
(ss): the pump's own ratio Icp / ibcp 2.55 % (3.08 %) rms from 72.2 %, DN over UP 3.57 %
(3.21 %) from 57.0 %, icp_sigma_pct 28.5 (23.7), icpreff_sigma_pct 24.9 (20.8) from 60.7
(48.9), bw_seed_min_mhz 4.03 (5.56) from 1.42 (2.31), bw_seed_max_mhz 13.81 (15.63) from 22.5
(21.9), peaking_seed_db 1.30 (0.66) from 2.85 (1.50), spe_die_max_ps 37.8 (27.4) from 117.7
(59.9), lock_us_seed_max 6.98 (7.94). bench/blk_cp.py at tt / ss / ff: cp_q_err_pct 1.23 /
2.52 / 0.54 % (row 5 %), lf_leak_pct 0.108 / 0.118 / 0.045 %, lf_q_ratio 0.978 / 0.975 /
0.982; code 0 at ss 7.61 uA against 8.26 (-7.9 %). The loop bench at tt locked (phase error
-2.05 ps, spur -72.2 dBc, 1163 s of CPU).

Alone, not kept (attempt 4 keeps it with attempt 3's bias): the spread bench at ff did not finish (die 8's pump sweep found no
operating point at any rung, docs/failures.md); holdover_ppm at tt rose from 126 to 151 ppm
(the degenerated DN pulls vx less far after a lost reference, and vint's drift in hold grew);
the blocks bench's CPU rose from 289 to 381 s and the spread's from 181 to 283 s; and the rows
stay unmet with it, now on bias's replica and on gm.

## Attempt 3: route b, bias's replica and core (spice/bias.spice; branch r31-replica, commits e14e939, 2ac7f4f)

What was changed: the replica's pairs (8 units of one fin in each copy), tails, PMOS diodes
and copies, removal sources, diode A and the x3 outputs in unit devices; the core's ratio K =
16 (93 mV across RB at tt, from 47) with NB1, NB2 and ibgm's copies in units; slvt PMOS mirrors
degenerated 60 mV more, the removal sources 120 mV, diode A 80 mV. bias grew from 70 device
lines to 225.

Runs (on branch r31-replica, the rest of commit 9595825): the spread bench at tt / ss / ff:
ibcp_sigma_pct 8.52 / 7.05 / 10.35 % from 30.5 / 26.8 / 33.9; gm_rep_sigma_pct 14.1 / 11.4 /
21.6 from 30.6 / 24.7 / 34.4; icpreff_sigma_pct 46.5 / 35.2 / 65.5 from 60.7 / 48.9 / 67.7
(the old pump); bw_seed_min_mhz 1.29 / 1.80 / 1.09, bw_seed_max_mhz 31.6 / 22.7 / 47.4,
peaking_seed_db 2.71 / 1.36 / 4.59, spe_die_max_ps 79.4 / 19.9 / 192.8. The bench draws bias,
gm and cp from one generator a seed, so bias's new device count re-drew every gm and cp die:
those moves are not the replica's. With only one leaf mismatched (the same draws, a design
study of the spread bench at tt): Icp R_eff 24.3 % from the old bias, 7.4 % from the new, 11.6
% from gm alone, 48.1 % from the old cp alone. The blocks bench at tt / ss / ff: gm_rep_ratio
0.4936 / 0.5070 / 0.4868, icp_reff_v 0.2069 / 0.2186 / 0.2088 V (within 0.4 % of before), bias
power 49.7 uW at tt. The loop bench at tt: 1181 s of CPU against 760 s, every figure in place.

Alone, not kept (attempt 4 keeps it with attempt 2's pump): the rows stay unmet with it (gm's
own 11.6 % alone is over the 8.2 % budget), and it raises the loop bench's CPU by 55 %.

## Attempt 4: the pump of attempt 2 and the bias of attempt 3 together (kept, merged on main at commit ccbc641)

What: spice/cp.spice from branch r31-pump and spice/bias.spice from branch r31-replica on main
after design review R3-7's window (design study branch r31-both, commit a00dccf, the same
circuits as ccbc641).

Runs: the spread bench at tt, ss and ff (python3 bench/inskew_bench.py spread --corner C,
design runs at commit a00dccf): least bandwidth over the seeds and N 8.45 / 8.17 / 7.51 MHz
(1.46 / 2.26 / 1.19 at be2bbf7), greatest 17.2 / 14.3 / 20.2 MHz (23.3 / 21.6 / 32.3), peaking
0.69 / 0.50 / 1.02 dB (2.65 / 1.31 / 4.71), the dies' static phase error 22.2 / 19.6 / 23.0 ps
(114 / 59 / 309), lock with the worst die 6.82 / 7.62 / 6.48 us (7.76 / 8.26 / not printed);
Icp x R_eff 13.4 / 8.9 / 19.8 % rms (60.7 / 49.0 / 67.5), Icp 8.5 / 6.4 / - %, R_eff 10.8 / 5.2 /
16.8 %, DN over UP 4.0 / 3.5 / - %. The ff run found every die's operating point: bias's new
device count re-draws every cp die (the bench draws bias, gm and cp from one generator a
seed), so attempt 2's die 8 is another die here. The blocks bench at tt and ff on the same
circuits: nominal bandwidth 9.97 to 11.11 / 9.18 to 10.53 MHz, peaking 0.56 / 0.79 dB, lock
6.82 / 6.48 us, holdover_ppm 69.2 / 161.7 ppm, cp_q_err_pct 1.23 / 0.52 %; CPU 431 / 598 s
(266 / 299 before: over the architecture's 8 minutes a corner at ff).

Kept: bw_mismatch_low, peaking_mismatch, static_phase_die and lock_time_mismatch are met at
every corner in these runs; bw_mismatch_high is not (seed 7 at N = 13 and 17, seed 1 at ss).
make check at commit fbaed60 (a clean clone, the merged circuits) gave the same spread figures
at the three corners, to the last digit printed.

## Where the rows stand

With the pump of attempt 2 and the bias of attempt 3 the spread rests on gm: Gm,NEG's gain
mismatch from die to die (R_eff 10.8 / 5.2 / 16.8 % rms at tt / ss / ff in attempt 4; 11.6 % of
Icp R_eff with gm alone mismatched at tt), which neither route touches and which is over the
8 % budget alone. bw_mismatch_high stays on signoff/pending with its best figure. Left: gm's
tail and output mirrors in degenerated units, as attempt 3 did for the replica; or route c
with the divider's state as a ring-cycle count.
