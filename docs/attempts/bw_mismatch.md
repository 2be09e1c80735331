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
