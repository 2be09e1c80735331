# Inskew

Inskew is a 3.0 to 4.5 GHz integer-N ring PLL for the DRAM interface PHY of an ASAP7
accelerator: it multiplies a 250 MHz reference by N = 12 to 18 and gives the write-clock and
DQS strobe paths their 0, 90, 180 and 270 degree phases from a quadrature generator. Its loop
filter is charge-based and discrete-time: in the reference phase the pump charge and a
negative-feedback transconductor Gm,NEG are summed on C1 while Gm,INT integrates onto C3;
in the switch phase C1 shares its charge onto C2, so the control voltage never sees the pump
glitch and Gm,NEG sets the proportional gain in place of a resistor. It is a pre-layout design
on the ASAP7 predictive 0.7 V FinFET models, rated for 0.665 to 0.735 V and -40 to 125 C.

## Block diagram

```
 ref ──┬──► nonovl ──phr, phs─────────────────────┐
       │                                          ▼
       ├──► pfd (ref delayed ~320 ps) ─up,dn─► cp ─vx─► dtlf ──vprop, vint──► vco ─ph0..ph7─► quad ─► q0 q90 q180 q270
       │     ▲ fb      │ refd               ▲   (C1,C2,C3, SW1,       ▲      (4 stages,        (matched      (10 fF each)
       │     │         └─► lockwin          │    preset, hold)        │       3-bit bands)      inverters)
       │    div ◄── ck (ring phase through quad's matched buffer) ◄───┼──────────┘
       │     (TSPC 2/3 prescaler + swallow, /12../18)                  gm: one input pair (vprop - vref),
       │                                                               outneg → C1 (-Gm,NEG), outint → C3 (+Gm,INT)
       └──► ctrl (SystemVerilog, rtl/): seq, band_search, bw_trim, lock_det, lor_det, regs
   bias (beta multiplier) → vref, vlo, vmid, vhi; ibgm; ibcp from a replica of gm's input stage
```

Leaves, one file each in spice/: bias, pfd, lockwin, cp, nonovl, dtlf, gm, vco, div, quad;
spice/inskew.spice wires them (docs/interfaces.md gives every port and level).

## Results

All figures below come from one run of `.ci/run` (`make check`, the whole sign-off) on a
clean clone with ../shared beside it and an empty HOME, at commit 7bb16c3, corners tt, ss and
ff as the limits file defines them, in 66 minutes 8 s on 8 cores (227 CPU-minutes; the spec
check 2000 s, the planted faults 1963 s). It ended SIGNOFF OPEN: every failed row and fault
was on signoff/pending. `make blocks CORNER=...`, `make loop CORNER=...`, `make noise
CORNER=...`, `make quad CORNER=...`, `make spread CORNER=...`, `make logic` and `make flow`
reproduce each column; docs/datasheet.md (make datasheet) is made from the same run (it names
its run), and docs/wireload.md gives every row at wire = 2 beside wire = 1 (an older run,
named there).
Rows marked pending are on signoff/pending with their reason.

| row (limit) | tt | ss | ff | bench | state |
|---|---|---|---|---|---|
| fmin: slowest band at vint 0.15 V (at most 3.0 GHz) | 2.267 | 1.904 | 2.615 | blocks | met |
| fmax: fastest band at vint 0.55 V (at least 4.5 GHz) | 7.91 | 5.748 | 10.36 | blocks | met |
| band_overlap: least overlap of adjacent bands (at least 10 %) | 57.2 | 60.5 | 47.7 | blocks | met |
| div_range: divider right for N = 12..18, over the ring's top (at least 1.1) | 1.1 | 1.1 | 1.1 | blocks | met (1.1 is the ratio tried) |
| bw_low: least closed-loop bandwidth over N = 12..18 after trim, model (at least 7 MHz) | 9.97 | 9.50 | 9.18 | blocks | met |
| bw_high: greatest closed-loop bandwidth over N = 12..18 after trim, model (at most 13 MHz) | 11.11 | 11.02 | 10.53 | blocks | met |
| peaking: greatest over N = 12..18, model (at most 2 dB) | 0.56 | 0.43 | 0.79 | blocks | met |
| lock_time: from reset, band search and trim included, worst N, RTL with the model (at most 10 us) | 6.81 | 7.62 | 6.48 | blocks | met |
| jitter: 1 to 125 MHz at 4 GHz, an estimate (at most 5 ps; stretch 4 ps) | 5.61 | 4.87 | 6.43 | noise | unmet at tt and ff: pending, two attempts (docs/attempts/jitter.md) |
| lock_transistor: frequency error, last 100 ns (at most 100 ppm) | 46.8 | 44.0 | 44.1 | loop | met |
| ref_spur: reference spur at ss (at most -30 dBc; stretch -35) | | -83.2 | | loop | met (stretch met too) |
| power: supply power at tt, 4 GHz, quadrature generator and loads included (at most 14 mW) | 1.05 | | | loop | met |
| model_error: model against the transistor loop on a 200 ps phase step (at most 20 %) | 11.13 | 1.84 | 10.02 | loop | met at the steps this run landed on (4 / 5 / 3 ps): the loop's trajectory moves with the time step (docs/failures.md, The loop) |
| quad_spacing: worst quadrature spacing error over 32 mismatch dies of two generators (at most 4 ps) | 2.74 | 2.62 | 2.56 | quad | met (three attempts, docs/attempts/quad_spacing.md) |
| logic_failures (at most 0), logic_cases (at least 12) | 1, 17 | | | logic | logic_failures unmet: pending (one listed miss, dr13_trim_over_count_phases_ss) |
| flow_setup: worst setup slack of the routed logic, slow and fast corners (at least 0 ns) | 0.298 | | | flow | met (slow 0.298, fast 0.657) |
| flow_hold: worst hold slack, slow and fast corners (at least 0 ns) | 0.020 | | | flow | met (slow 0.056, fast 0.020) |
| flow_drc, flow_electrical: DRC violations; slew, capacitance and fanout violations (0) | 0, 0 | | | flow | met |

The project's own rows, each guarding a finding of the design reviews (docs/review.md):

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| pump_leak: share of a pump pulse reaching vprop before the switch phase (at most 1 %) | 0.201 | 0.186 | 0.350 | met |
| pump_leak_rc_apart: the same with R and C apart (at most 1 %, L3) | 0.176 | 0.219 | 0.468 | met |
| static_phase_mismatch: worst static phase error over gm's 16 seeds (at most 125 ps) | 21.9 | 22.1 | 20.2 | met |
| static_phase_supply_ends: the same at both supply ends (at most 125 ps, L8) | 21.6 | 24.5 | 20.2 | met |
| bw_mismatch_low: least bandwidth over 16 dies and N (at least 7 MHz, R3-1) | 8.45 | 8.17 | 7.51 | met (four attempts, docs/attempts/bw_mismatch.md) |
| bw_mismatch_high: greatest bandwidth over 16 dies and N (at most 13 MHz, R3-1) | 17.2 | 14.3 | 20.2 | unmet: pending, four attempts |
| peaking_mismatch: greatest peaking over 16 dies and N (at most 2 dB, R3-1) | 0.69 | 0.50 | 1.02 | met |
| static_phase_die: worst static phase error of the dies' own models (at most 125 ps) | 22.2 | 19.6 | 23.0 | met |
| lock_time_mismatch: lock from reset with the worst die, worst N (at most 10 us) | 6.81 | 7.62 | 6.48 | met |
| gmint_over_vint_low / _high: Gm,INT over vint 0.15..0.55 V against its mid value (0.8 to 1.2, L9) | 0.947 / 1.012 | 0.904 / 1.013 | 0.961 / 1.013 | met |
| kvco_ratio_spread: KVCO_P / KVCO_I over N and the supply ends (at most 8 %, L1) | 0.81 | 1.19 | 0.74 | met |
| kp_over_chord_low / _high: KVCO_P over the trim's chord (0.194 to 0.228, L1, DR13) | 0.199 / 0.220 | 0.195 / 0.220 | 0.201 / 0.224 | met |
| fmax_wire2: fastest band with the wire loads doubled (at least 4.5 GHz, L10) | 7.51 | 5.42 | 9.91 | met |
| pfd_reset_pulse: the PFD's UP and DN pulse at zero error (30 to 60 ps; 46.1 / 58.4 / 37.4 at wire = 2, make wireload at commit 7b812a5) | 42.2 | 54.6 | 34.5 | met |
| drift_supply: band frozen across the supply range, vint margin (at least 0 mV, L4) | 6.7 | -49.3 | 13.1 | unmet: pending (docs/attempts/drift.md) |
| drift_temperature: band frozen across -40..125 C, vint margin (at least 0 mV, L4) | -32.7 | -49.3 | -93.7 | unmet: pending (docs/attempts/drift.md) |
| pump_charge_width: charge against Icp x width, 0.5..3.5 ns (at most 5 %, L2) | 1.23 | 2.49 | 0.52 | met |
| lock_window_cases / _rc_apart: lock-window flags right, of 6 (R and C together / apart, L3) | 6 / 6 | 6 / 6 | 6 / 6 | met |
| sw_phase_timeout: SW phase with the reference held low or high, the wider (at most 2000 ps, DR15) | 1473 | 1580 | 1406 | met |
| bw_duty_low / bw_duty_high: bandwidth over N at 45 % and 55 % duty, model with the window measured there (7 to 13 MHz, R3-7) | 9.97 / 11.11 | 9.50 / 11.02 | 9.18 / 10.53 | met |
| peaking_duty: peaking over N at 45 % and 55 % duty (at most 2 dB, R3-7) | 0.56 | 0.43 | 0.79 | met |
| reff_readings: R_eff from k1 against Gm,NEG's charge (at most 5 %, DR12) | 0.04 | 0.56 | 0.03 | met |
| ring_start_from_latch: start-up from the latched state (at most 5 ns) | 0.49 | 0.61 | 0.62 | met |
| filter_charge_transfer: vprop step over Q/(C1+C2) (0.95 to 1.05) | 0.974 | 0.975 | 0.962 | met |
| holdover_ppm: held frequency 2 us after the reference stops, low or high: one run since R3-7 (at most 100 ppm, R3-5) | 69.2 | 64.0 | 161.7 | unmet at ff: pending (docs/attempts/holdover.md) |
| preset_settle_mv: vint from its preset level at each trim count start (at most 0.5 mV, R3-4) | 0.0052 | 0.16 | 0.0001 | met |

Bandwidth, peaking and lock time at every N, with the band and pump code the logic chose
(blocks: the model fitted to that corner's leaf runs, the RTL from reset with it):

| N | bandwidth tt / ss / ff (MHz) | peaking tt / ss / ff (dB) | lock tt / ss / ff (us) | band, code tt / ss / ff |
|---|---|---|---|---|
| 12 | 10.98 / 9.90 / 9.34 | 0.54 / 0.43 / 0.75 | 6.32 / 6.18 / 6.03 | 6, 8 / 4, 9 / 7, 6 |
| 13 | 11.11 / 10.05 / 9.89 | 0.53 / 0.43 / 0.77 | 6.48 / 6.49 / 5.55 | 5, 8 / 3, 9 / 7, 7 |
| 14 | 10.10 / 10.84 / 9.94 | 0.55 / 0.38 / 0.77 | 6.48 / 7.13 / 6.33 | 5, 8 / 3, 10 / 6, 7 |
| 15 | 10.33 / 9.50 / 9.18 | 0.54 / 0.43 / 0.79 | 6.17 / 6.17 / 6.33 | 4, 8 / 2, 9 / 6, 7 |
| 16 | 10.76 / 10.37 / 9.45 | 0.53 / 0.39 / 0.79 | 6.48 / 7.62 / 6.17 | 3, 8 / 2, 10 / 5, 7 |
| 17 | 9.97 / 11.02 / 10.53 | 0.56 / 0.40 / 0.69 | 6.17 / 6.18 / 6.48 | 3, 8 / 1, 10 / 5, 8 |
| 18 | 10.81 / 10.23 / 9.29 | 0.49 / 0.39 / 0.79 | 6.81 / 7.30 / 6.16 | 3, 9 / 1, 10 / 4, 7 |

Jitter by source (noise bench, ps; the parts add in power) and phase noise:

| source | tt | ss | ff |
|---|---|---|---|
| all (jitter_ps) | 5.61 | 4.87 | 6.43 |
| gm (Gm,NEG and Gm,INT with their null-sampling loops) | 5.11 | 3.96 | 6.19 |
| vg (the ring's two followers, their bias and summing resistors) | 1.96 | 2.29 | 1.46 |
| the ring's own devices (with the quadrature loads) | 1.14 | 1.58 | 0.76 |
| cp / kT/C of the share / bias / PFD / divider | 0.14 / 0.42 / 0.29 / 0.18 / 0.03 | 0.17 / 0.36 / 0.25 / 0.22 / 0.04 | 0.06 / 0.39 / 0.29 / 0.14 / 0.02 |
| L(1 MHz) free-running, ring and vg / in loop (dBc/Hz) | -82.1 / -86.3 | -81.2 / -88.6 | -84.6 / -83.5 |

Other figures of the same run (blocks unless named):

| figure | tt | ss | ff |
|---|---|---|---|
| KVCO_I chord, band 0 / 3 / 7 (GHz/V) | 7.61 / 5.17 / 3.66 | 5.21 / 3.69 / 2.69 | 10.17 / 6.55 / 4.49 |
| KVCO_P near 4 GHz (GHz/V) | 0.95 | 0.99 | 1.19 |
| KVCO_P / KVCO_I at the lock point of N = 16 | 0.203 | 0.207 | 0.201 |
| pump current, code 0 / 8 / 15 (uA) | 10.0 / 30.4 / 76.0 | 7.6 / 23.0 / 54.7 | 13.2 / 40.5 / 103.3 |
| Icp(code 0) x R_eff, icp_reff_v (V) | 0.215 | 0.198 | 0.230 |
| Gm,NEG / Gm,INT in the REF window (uS) | 95.2 / 6.80 | 72.4 / 5.12 | 123.4 / 9.01 |
| filter k1 at a 10 mV step / a over the REF phases after the first (the model's) | 0.277 / 2.87e-03 | 0.500 / 1.93e-03 | -0.108 / 4.38e-03 |
| the REF window, phr_ns (ns; at 45 / 55 % duty the same within 0.03 %) | 1.898 | 2.061 | 1.795 |
| zero f_z at N = 16 (MHz) | 0.55 | 0.34 | 0.87 |
| static phase error, nominal devices, spe_ps (ps) | 9.2 | 4.3 | 12.2 |
| PFD reference delay / reset pulse (ps) | 311 / 42 | 323 / 55 | 311 / 34 |
| ring with the quadrature generator at its point nearest 4 GHz, ring_power_mw / of it the quadrature generator, quad_power_mw (mW) | 0.99 / 0.15 | 0.61 / 0.13 | 1.51 / 0.17 |
| vint's preset time constant (ns) | 13.4 | 18.4 | 7.9 |
| Icp x R_eff spread over 16 dies, icpreff_sigma_pct (spread, %) | 13.4 | 8.9 | 19.8 |
| quadrature spacing error, nominal devices (quad, ps) | 0.002 | 0.011 | 0.002 |
| loop: band, code (current) the logic chose at N = 16 | 3, 8 (30.4 uA) | 2, 10 (29.7 uA) | 5, 7 (34.5 uA) |
| loop: output frequency, last 100 ns (GHz) | 3.99981 | 3.99982 | 3.99982 |
| loop: static phase error, fb after refd (ps) | -1.0 | -6.7 | 8.5 |
| loop: reference spur (dBc) | -73.0 | -83.2 | -68.0 |
| loop: supply power at 4 GHz (mW) | 1.05 | 0.79 | 1.67 |
| loop: start frequency, transistors / model (GHz) | 4.00186 / 3.99781 | 4.00019 / 4.00217 | 3.99944 / 3.99412 |
| loop: settling to 10 %, transistors / model (ns) | 35.8 / 39.8 | 47.8 / 47.8 | 39.8 / 43.8 |
| loop: largest step of the closed-loop run (ps; a convergence stop sends a run down the ladder, 0.8 x then 0.6 x) | 4 | 5 | 3 |

The reference spur is read from the output's edge times over the last 100 ns (25 reference
cycles, the reference an ideal source): at -78 dBc it is near what the edge interpolation of
a 4 to 5 ps time step resolves (-72 to -78 dBc at the three corners), far under the limit. The model starts each comparison at the
transistor run's own open-loop frequency (DR14), so the start frequencies' difference is the
fit's offset and not part of model_error.

Plots (small PNGs drawn by the benches themselves in the sign-off run at commit 7bb16c3; `make blocks`,
`make loop` and `make noise` redraw them): docs/tuning_tt.png (the eight bands at tt),
docs/lock_tt.png (the transistor loop's lock transient at tt, with the model from the same
start), docs/phase_noise_tt.png, _ss.png, _ff.png (phase noise by source), docs/ctrl_routed.png
(the routed control logic; `make flow` redraws it). make datasheet copied them from that run.

## Two commands for a fresh machine

    make loop     # the whole loop on transistors at N = 16, CORNER=tt by default
    make check    # the tests: the whole sign-off (`signoff run signoff/inskew.toml`)

Both install what they use first (`make deps-sim`: apt's patch, git and iverilog where they
are missing, numpy, matplotlib and cocotb from pip; `make check` adds Verilator and checks for
Yosys with read_slang); ngspice 45 with OSDI, the kit under PDK_ROOT, OpenROAD-flow-scripts
under FLOW_HOME and signoff are the machine's. `.ci/run` installs the same and runs
`make check`.

Every target that a corner bears on takes CORNER (tt, ss or ff; tt by default):

- `make blocks CORNER=ss` benches every leaf at one corner, fits the model and runs the logic
  with it at every N; `make model CORNER=ss` does that and then the transistor loop, and writes
  the fit to tests/cases/fit_ss.json (the logic bench reads fit_tt and fit_ss);
- `make noise`, `make quad` and `make spread` run the jitter estimate, the quadrature
  generator over mismatch seeds and the gain path over mismatch seeds at one corner;
- `make wireload CORNER=ss` (or CORNER="tt ss ff") runs blocks, loop, noise, quad and spread
  at wire = 1 and 2 and writes every row's figure and margin at both into docs/wireload.md
  (about 12 to 18 minutes of wall time a corner on 8 cores; not part of make check);
- `make logic` runs the logic bench (cocotb on Icarus, the model in the loop); `make flow`
  runs the control logic through OpenROAD-flow-scripts on asap7 (flow/, about 4 minutes) and
  draws docs/ctrl_routed.png; `make lint` checks the RTL (Verilator, Yosys with read_slang, the
  trim table against its generator);
- `make datasheet` writes docs/datasheet.md from the last sign-off run in build/ (make check)
  and docs/wireload.md, and copies that run's plots into docs/.

Any bench runs at a point of the rating off the three corners: `python3 bench/inskew_bench.py
blocks --corner ss --vdd 0.665 --temp -40` (also --rscale, --cscale; the corner names the
process), into build/dev/ named after the point. Test inputs the project writes itself are in
tests/cases/ (the fits, written by make model, and the model's second-order case); no test
input is taken from elsewhere, so tests/fixtures/ holds nothing yet.

## Sign-off

The project needs `signoff`, the project's sign-off tool (on PATH; it judges, it builds
nothing). `make check` runs `signoff run signoff/inskew.toml`: every bench at every corner
(tt, ss, ff) and every planted fault, against the specification's limits in
signoff/inskew.limits.toml (an equal copy of the locked file). Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints first.

## Notes

- **Bench time (design review DR9).** In the sign-off run above (each bench at each corner
  its own job, 8 at a time, on 8 cores; blocks, spread and the loop's fit run two or three
  ngspice runs side by side, one thread each), CPU time of the whole bench (ngspice, Icarus,
  the workers and the bench's own Python, as each bench's last line prints it), tt / ss / ff:
  blocks 432 / 388 / 576 s (395 / 368 / 556 s wall), loop 1281 / 1056 / 1756 s (200 ns of
  closed loop, two open-loop runs of 7 and 11 ns, its own fit; 1375 / 1154 / 1740 s wall),
  noise 271 / 255 / 346 s, quad 333 / 303 / 329 s (32 dies), spread 317 / 252 / 449 s; spec
  2000 s of wall time. Of the planted faults, the noise bench under follower_noise at ff took
  1767 s of CPU and stopped without figures (its noise_filter_sw deck found no operating point
  down the whole ladder; the fault is judged by the jitter row, which fails without it). Over
  the architecture's budgets a corner (8 CPU-minutes, the loop 25): blocks at ff and the loop
  at ff. The unit devices of vco and quad (docs/attempts/quad_spacing.md, attempt 3: vco 99
  to 147 device lines, quad 24 to 52) took the quad bench from 152 / 137 / 156 s at commit
  fbaed60 with 16 dies to the figures above with 32; the pump's and bias's unit devices
  (design review R3-1, attempt 4) cost most of the rise before that from make check at commit
  be2bbf7 (blocks 266 / 230 / 299 s, loop 1719 / 678 / 1008 s, spread 177 / 157 / 210 s;
  36 minutes 50 s in all). ngspice runs every deck with KLU but gm's and any .noise deck
  (Sparse 1.3), and numpy runs on one thread. The loop runs 200 ns, not the architecture's
  250: lock settles within about 50 ns at every corner (settle_tr_ns), and the figures take
  the last 100 ns.
- **How each run is checked (DR7, L5, R3-6).** bench/spicerun.py refuses a run whose ngspice
  exits non-zero, prints a fatal line, or stops short of its stop time. A convergence stop is
  run again down two fixed ladders: a stop inside the transient at smaller steps (x 1, 0.8,
  0.6, 0.4, then gear, then gear with a looser reltol), a stop at the operating point by other
  ways of finding it (without the deck's first guesses, a 1 pS shunt on every node with and
  without them, source stepping, then a start from the circuit settled after a supply ramp of
  600 ns, or 2.4 us where that has not settled). A run finished at a lower rung says so and
  keeps the stopped rungs' logs. A sub-run that still fails leaves only its own figures
  unprinted (their rows fail) and the bench prints the rest and exits 1. Frequencies come
  only from full-swing cycles, and the loop's figures only when every fb edge of the last 100
  ns lies within the 250 ps lock window.
- **Planted faults (tests/faults/, each a patch the sign-off applies to a copy; each says in
  its first lines that it is a deliberate test bug).** ring_no_start (the ring's twist
  removed; row fmin), lock_stuck (the lock flag stuck high; row logic_failures),
  pump_on_lost_ref (cp_en not gated by lor; row logic_failures), follower_noise (the vint
  follower's input pair at a 32nd of its gate area; row jitter), quad_chain_off (one
  quadrature chain sized off its twins; row quad_spacing), lor_unsynchronised (seq reads
  lor_det's clk_div flop without its synchroniser; row flow_setup, through the flow). A fault whose row fails without it
  catches nothing, and is on signoff/pending until its row is met: lock_stuck and
  pump_on_lost_ref (row logic_failures), follower_noise (row jitter).
- **Starting the loop.** The top has no DC operating point that ngspice finds (dynamic TSPC
  nodes, floating band switches), so the loop bench starts from initial conditions: the bias,
  pump and gm nets and the bias levels from an operating point solved with the clocked leaves
  held still (the pump off for the open-loop runs, enabled and idle for the closed loop), the
  ring from a running pattern, vint from two open-loop runs of the top deck (pump off, filter
  running). Start clamps (ideal switches, bench elements only) hold vprop and vx on vref and
  vint on its start value until the divider leaves reset: without them the logic's gate
  charge at the start kicked vprop by up to 37 mV, and the transistor run did not start where
  the model starts. The reference runs from a cycle before the first edge the PFD answers, so
  gm has sampled its offsets before the first update, as before every later one (model_error
  attempt 3; docs/failures.md, The loop).
- **Loop set-up by the logic.** The blocks bench fits the model to its own runs and runs the
  RTL (rtl/ctrl.sv in Icarus, through cocotb) with that model from reset at every N: the band
  search, the bandwidth trim (vint counts at vlo and vhi, pump code from the generated table
  rtl/trim_table.svh, trim target 192) and the lock detector choose band and code as the
  product does. The loop bench takes the band and code the logic chooses at N = 16.
- **Model (model/).** The sampled equations of the architecture with their limits (rails,
  the fitted f(vint) curve of every band, gm's measured I-V, the pump's charge against width,
  slips), on a 4 ns tick with the reference as an input that can stop. Its tests
  (tests/model, `make test-model`) check the step response against the closed form of a
  second-order case and that each limit is reached where it should be. `make model
  CORNER=x` runs blocks and loop at one corner and writes the fit to tests/cases/fit_x.json
  (the logic bench reads fit_tt and fit_ss).
- **The noise bench (make noise).** An estimate: the ring's impulse sensitivity from 49
  charge kicks in one transient at the lock point the logic chooses at N = 16, every
  source's noise from .noise at its bias points (the ring's devices, its followers and summing
  resistors, the pump, gm and its null sampling, the share's kT/C, bias, PFD and divider),
  carried to the output through the hybrid model of the charge-based discrete-time loop
  filter dissertation (Chapter 3, Section 3.2; Chapter 5, Section 5.5) with the corner's
  fitted loop (model/noise.py); jitter over 1 to 125 MHz at 4 GHz, each source's part, L(1 MHz)
  free-running and in loop, and docs/phase_noise_CORNER.png. A free-running ring with seeded
  noise currents stands beside it as a cross-check that no row reads.
- **The quad bench (make quad) and the spread bench (make spread).** The kit has no mismatch
  models, so both give every device of the leaves they seed a threshold offset (delvtrand,
  sigma 10 mV) over fixed dies of their own: quad the ring and the quadrature generator at
  4 GHz over 32 dies from two generators (each die set to 4 GHz as its loop would), no trim;
  spread bias, gm and cp over 16 seeds, each
  die's pump current, k1 and a through the model with the code the RTL picks for it at every N.
- **The flow (make flow, flow/README.md).** ctrl through OpenROAD-flow-scripts on asap7 from
  scratch: synthesis at the slow corner (CORNER = WC), placement, clock tree, routing and
  repair at both Liberty corners (CORNERS = slow fast); clk_ref at 250 MHz and clk_div at
  1 GHz (the fastest band at ff over N = 12 is 863 MHz: fmax 10.36 GHz); every crossing
  between the two clocks that no named synchroniser takes is bounded at 0 ps, so a missing
  synchroniser fails setup. It prints the routed design's worst setup and hold slack over the
  two corners, detailed routing's DRC count and the slew, capacitance and fanout violators.
  The flow's `make lvs` fails as installed (the asap7 platform sets no CDL file): no step here
  depends on it, and the logic's LVS is not run.
- **The layout stand-in (make wireload, docs/wireload.md).** Nothing analog is drawn on
  ASAP7, so every wire load is doubled (wire = 2). At wire = 2 the PFD's reset pulse was
  74.8 ps at ss (30 to 60 ps): the reset loop now has devices four times the size and a
  MOS-capacitor delay, 58.4 ps at ss at wire = 2 and 34.5 to 54.6 ps at wire = 1 (project row
  pfd_reset_pulse). The jitter estimate at ss rises from 4.77 to 5.57 ps at wire = 2, over
  its row (every source up 10 to 20 %); model_error at ff rises from 9.1 to 18.2 %; every
  other row keeps its state (docs/wireload.md, make wireload at commit 7b812a5, before
  nonovl's REF window of its own width; not rerun since).
- **The REF window (design review R3-7).** nonovl's REF phase is a window of its own width
  from the reference's rising edge (a latch set by the edge and cleared by a MOS timer of the
  same kind as the SW phase's time-out), and the SW phase follows the window; the reference's
  fall is not used. The window is 1.90 / 2.06 / 1.80 ns at tt / ss / ff and moves by at most
  0.03 % at 45 and 55 % duty (bench/blk_pfd.py, phr_ns_d45, phr_ns_d55); the blocks bench runs
  the model with the window measured at those duties and prints the project rows bw_duty_low,
  bw_duty_high and peaking_duty. A reference stopped high now ends its REF phase and shares
  once, as a stopped-low one does, so the holdover decks run one stop for both. The window's
  spread over the corners moved the nominal bandwidth from 8.07 to 11.71 MHz to 9.3 to 11.2
  MHz (ss, where it is widest, lower; ff higher; make check at commit be2bbf7), 9.2 to 11.1 MHz
  with the pump and bias of R3-1's attempt 4 (make check at commit fbaed60). One transistor loop at 45 % duty at ss
  (`python3 bench/inskew_bench.py loop --corner ss --duty 0.45`, a design run at commit
  cea40c3) locked: 47.1 ppm, static phase error -6.7 ps, spur -72.7 dBc.
- **The gain path over dies (design review R3-1).** Four attempts are recorded
  (docs/attempts/bw_mismatch.md): a trim step that measures the proportional gain (clk_div
  moves by 3 counts in 256 reference cycles within gm's linear range: too coarse for the lock
  time), the pump's current path in degenerated unit devices (its own ratio from 72 % to
  2.5 % rms), bias's replica and core in unit devices (ibcp from 30.5 % to 8.5 %), and the two
  together, kept: the least bandwidth over the dies, their peaking, static phase error and
  lock time now meet their rows at every corner in make check at commit fbaed60; the greatest bandwidth does not, on gm's own
  Gm,NEG spread from die to die (R_eff 5 to 17 % rms). bias now has 225 device lines (70
  before) and cp 263 (76), which the blocks, spread and loop benches pay for in CPU time.
- **Open items** are on signoff/pending, each with its reason: jitter (two attempts
  recorded);
  the held frequency through a lost reference at ff (holdover_ppm); a logic case of the trim's
  count at ss; the greatest bandwidth over dies (the spread bench, design review R3-1: four
  attempts recorded, docs/attempts/bw_mismatch.md); the drift rows; the faults whose rows fail
  without them; two findings off the corners (KVCO_P over the chord, the holdover sub-run).
- docs/datasheet.md is the datasheet (make datasheet), docs/wireload.md the wire-load study,
  docs/review.md holds the review table, docs/failures.md the design failures met,
  docs/bringup.md how the loop was closed block by block, docs/interfaces.md the ports and
  levels of every leaf and the logic's registers.
