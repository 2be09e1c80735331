# Design failures

Each design failure met while building Inskew: what failed, its cause, its fix. Newest last
within each leaf.

## bias and gm

- The ladder of bias was dead at its first run. Cause: the top PMOS switch of the ladder had
  its gate on pdb, so it was off with pd = 0. Fix: gate on pd; the switches were widened too,
  since about 30 mV of drop across them left vhi - vlo at 0.19 V.
- Input offsets of 50 to 100 mV across the mismatch seeds of gm (outint saturated in some
  seeds, so they gave no figure). Cause: split tails, where 10 mV of threshold offset in one
  tail gives about 45 mV of input offset, and undegenerated bias-removal sources. Fix: a single
  tail, whose offset is common mode, and source-degenerated removal sources.
- Gm 25 % low at ss. Cause: 150 mV of degeneration drop left the removal PMOS about 0.09 V of
  Vsd at ss, near triode, where it absorbed signal current. Fix: 80 mV of drop and l = 100n.
- Gm did not track 1/R. Cause: the beta multiplier's device ran at another current per fin
  than gm's input pair. Fix: the multiplier's devices at nfin 13 and 52.

## cp and dtlf

- Pump current 16 % high. Cause: with the bare fin ratio of 14 DN units, the mirrors'
  drain-voltage offsets gave 11.6 uA at code 0. Fix: 12 DN units (9.94 uA from an ideal
  10 uA source).
- A mirrored UP source could not match DN within 2 %. Cause: the devices' current moves about
  6 % per 0.2 V of drain voltage even at L = 160 nm, and at ss with vx = vdd/2 + 0.1 V only
  0.23 V is left above vx, too little for a cascode. Fix: the UP gate is set by a replica loop
  (an OTA holding a 1/12 replica of both branches at vx); match is now under 0.1 %.
- Transient runs stopped on "timestep too small", and the operating point was singular. Cause:
  the PFD's MOS capacitor (drain and source both on vss) and off devices make the operating
  point singular. Fix in the pump bench: reltol 1e-4, chgtol 1e-16, rshunt 1e14, then two
  fallback option sets in a fixed order. The leak run still stopped at ff, at nonovl's refb
  with a 10 to 20 ps largest step; a 5 ps largest step in the pump decks fixed it.
- The DC code sweep took 18 s. Cause: abrupt bit changes forced a gmin-stepping solve at every
  code. Fix: bits that ramp smoothly between codes, exact at the integer codes (9 s).

- The pump's charge for one-sided pulses departed up to 3.0 % from Icp x width (design review
  L2; UP-only and DN-only pulses of 0.5 to 3.5 ns at codes 0, 9 and 15, back to back, vx held:
  2.6 / 3.0 / 2.5 % at tt / ss / ff). Cause: the dump buffer gives +-2 uA, so during a
  one-sided pulse the other branch's off current pulled dmp to a rail (0.0 to 0.7 V at code
  15), and when that branch next switched to vx its drain node shared the offset with vx
  (with dmp an ideal copy of vref the error was 0.36 %). Fix: copies of the UP and DN sources
  switched into dmp while UP or DN pulses, so dmp sees UP - DN at every state (within 8 mV at
  tt, code 15); 0.28 / 0.76 / 0.34 % (widths 0.5, 2 and 3.5 ns), no idle power.
- The first dump balance still let dmp fall to 0.09 V. Cause: the copies' switches were on
  the source side, and their drop took most of the copy's 0.1 V of overdrive. Fix: the switch
  on the drain side, as in the main branches.
- With the copies' gates on pg and ng, DN's charge rose 1.5 to 3 %. Cause: a copy's drain
  swings about vdd/2 as it switches and kicked ng by 2 mV through its gate-drain
  capacitance. Fix: the copies' gates through 250 kohm and 400 fF (100 ns) from pg and ng.
- The pump bench stopped at ff at its first transient (lf_timing), and the charge run needed
  the last rung of the retry ladder. Cause: under reltol 1e-4 the operating point of every
  deck with the bias leaf fails at ff (-40 C, trouble at bias's pdb), and a blank line before
  ngspice's "Error:" line hid the message, so the ladder was not even tried. Fix: the pump
  decks at the default reltol 1e-3 (figures within 0.1 % of those at 1e-4 at tt, at half the
  CPU), the ladder's levels as .nodeset, and spicerun's error pattern no longer runs over a
  blank line.
- Even so the operating points of the decks with the pfd leaf in, and of the bias at -40 C,
  failed at other points of the rating (ff; ff at 0.665 V, -40 C; ss at 0.665 V, -40 C),
  differently with each set of first guesses, and each failure walked the whole retry ladder
  (one ff run took 650 s of CPU). Fix: the timing deck (nonovl and pfd only) starts from
  zero with the supply ramped, as blk_pfd's decks do; the leak deck starts (uic) from the
  operating point of the analog leaves alone, with preset held until the clocked leaves have
  settled (a start-up pulse of the PFD had moved vx by 5 mV); the DC decks allow 1,000
  operating-point iterations; a failed operating point is tried again with fewer guesses.
- The filter's k1 read at ff gave T_REF = 1.27 ns, against the 2 ns REF phase (design review
  DR12). Cause: the reading's one pulse steps vprop by 99 mV at ff, where gm's class-A outputs
  compress (Gm,NEG averages 0.65 of its small-signal value over the decay); at 10 mV the
  reading gives 1.99 ns. Fix: the bench also reads k1 and a at steps of 10 and 40 mV
  (lf_k1_10mv and the rest), for R_eff.
- The PFD's complement skew, with the pump as its load, rose from 1.1 / 2.0 / 0.7 ps to 2.0 /
  3.2 / 1.4 ps at tt / ss / ff. Cause: the dump balance's two gates load up and dnb only.
  Fix: the same input devices as dummies on upb and dn (1.3 / 2.3 / 0.8 ps).
- The up/down match at ss reads 0.13 % (at vx = vdd/2 + 0.1 V, code 10), against 0.09 %
  before the dump balance. Cause: the DC match deck had held dmp at a rail, where the off UP
  switch leaked 46 nA of UP's dump current into vx at 125 C and hid a 0.05 % offset of the
  replica loop; dmp now sits at vref, as in the loop. Not fixed: 0.13 % of the pump current
  over the 40 ps reset pulse is about 0.05 ps of phase.

## pfd, lockwin and nonovl

- The operating point was singular at inner nodes of the NMOS capacitors. Cause: these models
  with off devices. Fix: the benches start from zero (uic) with the supplies ramped.
- Runs stopped with "timestep too small" at steps of 7 to 20 ps, even in a bare inverter
  chain. Cause: the models' Newton iteration at switching edges. Fix: a 5 ps largest step.
- lockwin's flags stuck at 1. Cause: a weak always-on keeper beat the slave transmission gate
  in series with the master inverter. Fix: clocked feedback inverters.
- The PFD's reset pulse was 68 to 74 ps at ss. Cause: two delay inverters in the reset loop.
  Fix: removed; three fins on the y pull-downs (33 to 57 ps over the corners).
- nonovl's complement skew was 4.5 ps at ss. Cause: the gate-plus-inverter path was faster than
  two inverters on the rising edge. Fix: two fins on the first inverter's NMOS (0.7 ps).
- A literal 250 ps sample in lockwin flags errors above about 165 ps. Cause: the PFD's reset
  pulse and the flop's own delay add to the sample time. Fix: lockwin samples about 340 ps
  after each edge, which puts the error threshold at 245 to 273 ps over the corners.

- The lock window fell to 150 ps and flagged the 150 ps case (lockwin_ok 4) at ss with R
  0.8 and C 1.2, and the PFD's reference delay spread from 240 to 440 ps with R and C apart
  at the three corners (design review L3; bench/blk_pfd.py's R-and-C-apart runs on the
  leaves of commit b35dae4). Cause: both delays were 100 kohm against MOS capacitance, which
  does not follow cscale. Fix: MOS devices only: a 1-fin NMOS discharges a 100 nm long NMOS
  capacitor from vdd and a 3 : 1 detector fires early on the ramp. The capacitor's inversion
  charge shrinks where the driver weakens (ss, hot), so the PFD's delay holds 305 to 325 ps
  and the window 233 to 278 ps over ss, tt, ff at 0.665 and 0.735 V and -40 and 125 C, and
  R and C no longer enter. A plain inverter chain spreads 1.8 : 1 over the same points, more
  than the 190 to 330 ps the window may span; a 20 nm capacitor 1.3 : 1.
- With the reference stuck low the SW phase stayed on, joining vprop to vx (design review
  DR15). Cause: phs was simply the low half of ref. Fix: a time-out of the same MOS-only cell
  (300 nm driver) ends phs 1.40 to 1.58 ns after it starts, over the same points.
- The pfd_gain run at ff stopped on "timestep too small" at the new timing node xpfd.rc at a
  5 ps step; it ran at the retry ladder's next rung (4 ps). A standalone PFD at ff ran at
  steps of 3.5 to 7 ps with four fb phases without a stop, so it was left to the ladder.

## vco and quad

- Runs stopped on "timestep too small" at steps of 4 ps or more. Cause: the quad's open dummy
  outputs (large inverters driving 0.15 fF). Fix: the dummies are loaded like ck.
- The ring stayed latched (second review of the plan, case 2). Cause: 2-fin keepers were weaker
  than the main devices holding the latched state (ph0 sat at 0.55 V for 5 ns at tt). Fix:
  4-fin keepers; the latched state is now unstable and the ring starts from it at every corner.
- No band overlap at ss (-9 %). Cause: ideal bank capacitors scale x1.2 at ss and x0.8 at ff,
  so the bank's steps grew at ss. Fix: NMOS gate capacitors for the bank (overlap 50, 40 and
  23 % at ss, tt and ff).
- A deck with .ic on the ring had no operating point. Fix: uic with .ic on every ring node.
- A first cut with only the NMOS side starved tuned about 20 % per band. Fix: both rails
  starved through a replica mirror.
- The static phase error from gm's mismatch reached 125.1 ps at ff (limit of the project's
  row 125 ps) once it was taken at the pump current the loop really uses. Cause: with the vprop
  device at 4 fins KVCO_P was 1.5 GHz/V, 1.75 times the plan's, so the pump code for
  f_c = 6.6 MHz gave only 23 to 29 uA, and gm's offset current is paid by that current. Fix:
  the vprop devices at 3 fins (KVCO_P 1.1 GHz/V at tt): the loop takes 30 to 38 uA and the
  worst seed gives 90 / 60 / 95 ps at tt / ss / ff (`python3 bench/inskew_bench.py blocks
  --corner CORNER` on the tree of commit d359421).

## div

- No DC operating point with the divider. Cause: the TSPC flip-flops' dynamic nodes. Fix: every
  deck starts from zero (uic) with the supplies ramped in 100 ps.
- "Timestep too small, trouble with node ck" with a smooth or triangle ck source. Cause: the
  models' Newton iteration on slow edges at coarse steps. Fix: an ideal pulse source with T/5
  edges, whose breakpoints put time points on every edge, at a step of T/20 (right at ff too
  in the blocks bench).

## The loop

- The loop ran away from lock in its first top-level run (vprop fell to 0). Cause: with uic
  every node without an initial condition started at 0 V, so vref was still charging through
  its 20 kohm and 1 pF when gm compared vprop with it. Fix: the bias, pump and gm nets start
  from an operating point solved with the clocked leaves held still (bench/loop.py).
- The pump's UP source was off in the first cycles and the dump node fell to 0 V. Cause: with
  uic the supply node starts at 0 V, so the 500 fF capacitor from the UP gate to vdd started
  charged to the gate's voltage and lifted the gate above vdd when the supply came up. Fix: an
  initial condition on vdd itself.
- The divider divided by 4 to 6 in the first top-level run. Cause: reset was held for 0.2 ns;
  the divider needs about 12 ck cycles of it. Fix: reset released at 5 ns.
- Every deck with a .meas line ran twice. Cause: ngspice in batch mode simulates the deck's
  analyses again after its control block when the deck holds .meas lines. Fix: `quit` at the
  end of the control block (bench/spicerun.py).
- The loop at ff stopped on "timestep too small" at xtop.refd (inside the PFD's delay) at a
  5 ps step. Cause: the models' Newton iteration at a sharp edge at -40 C. Fix: the loop
  bench repeats a run at 4 ps and then 3 ps, in that order, and keeps the step that worked.
- The first sign-off run failed row lock_transistor at ff. Cause: the closed-loop run at a
  4 ps step took over the runner's 30 min time-out on a loaded machine. Fix: 250 ns of loop
  (lock settles in about 100 ns) and a 55 min time-out for that run.
