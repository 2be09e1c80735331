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
       └──► ctrl (SystemVerilog, not built yet): seq, band_search, bw_trim, lock_det, lor_det, regs
   bias (beta multiplier) → vref, vlo, vmid, vhi; ibgm; ibcp from a replica of gm's input stage
```

Leaves, one file each in spice/: bias, pfd, lockwin, cp, nonovl, dtlf, gm, vco, div, quad;
spice/inskew.spice wires them (docs/interfaces.md gives every port and level).

## Results

All figures below come from one run of `make check` (the whole sign-off, through `.ci/run`
on a clean clone) at commit d359421, corners tt, ss and ff as the limits file defines them;
`make blocks CORNER=...` and `make loop CORNER=...` reproduce each column. Rows marked
pending are on signoff/pending with their reason.

| row (limit) | tt | ss | ff | bench | state |
|---|---|---|---|---|---|
| fmin: slowest band at vint 0.15 V (at most 3.0 GHz) | 2.323 | 1.864 | 2.757 | blocks | met |
| fmax: fastest band at vint 0.55 V (at least 4.5 GHz) | 6.955 | 4.980 | 9.353 | blocks | met |
| band_overlap: least overlap of adjacent bands (at least 10 %) | 42.3 | 52.1 | 25.7 | blocks | met |
| div_range: divider right for N = 12..18, over the ring's top (at least 1.1) | 1.3 | 1.3 | 1.3 | blocks | met (1.3 is the highest ratio tried) |
| lock_transistor: frequency error, last 100 ns (at most 100 ppm) | 27.6 | 41.1 | 44.0 | loop | met at every corner |
| ref_spur: reference spur at ss (at most -30 dBc; stretch -35) | | -84.1 | | loop | met (stretch met too) |
| power: supply power at tt, 4 GHz, quadrature generator and loads included (at most 14 mW) | 0.39 | | | loop | met |
| bw_low, bw_high, peaking, lock_time | | | | blocks | pending: the model and logic are not built yet |
| jitter (at most 5 ps; stretch 4 ps) | | | | noise | pending: not built yet |
| quad_spacing (at most 4 ps) | | | | quad | pending: the mismatch bench is not built yet (nominal spacing error 0.07 / 0.08 / 0.12 ps from blocks) |
| model_error (at most 20 %) | | | | loop | pending: the model is not built yet |
| logic_failures, logic_cases, flow_* | | | | logic, flow | pending: not built yet |

The project's own rows, each guarding a finding of the design reviews (docs/review.md):

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| pump_leak: share of a pump pulse reaching vprop before the switch phase (at most 1 %) | 0.0012 | 0.0064 | 0.0038 | met |
| static_phase_mismatch: worst static phase error over 16 seeds, at the loop's pump current (at most 125 ps) | 89.7 | 59.7 | 95.4 | met |
| lock_window_cases: lock-window flags right, of 6 cases (at least 6) | 6 | 6 | 6 | met |
| ring_start_from_latch: start-up from the latched state (at most 5 ns) | 0.46 | 0.63 | 0.46 | met |
| filter_charge_transfer: vprop step over Q/(C1+C2) (0.95 to 1.05) | 0.994 | 1.002 | 0.998 | met |

Other figures of the same run (blocks unless named):

| figure | tt | ss | ff |
|---|---|---|---|
| KVCO_I chord, band 0 / 3 / 7 (GHz/V) | 6.11 / 4.21 / 3.00 | 4.13 / 2.99 / 2.20 | 8.35 / 5.41 / 3.71 |
| KVCO_P near 4 GHz (GHz/V) | 1.12 | 0.74 | 1.09 |
| band and vint for 4 GHz | 3, 0.371 V | 1, 0.393 V | 5, 0.402 V |
| pump current, code 0 / 9 / 10 / 15 (uA) | 10.2 / 33.9 / 39.4 / 76.0 | 8.9 / 28.5 / 33.1 / 62.9 | 12.9 / 43.0 / 49.9 / 96.4 |
| pump up/down mismatch, codes 9 and 10 (%) | 0.04 | 0.09 | 0.02 |
| Icp(code 0) x R_eff, icp_reff_v (V) | 0.206 | 0.241 | 0.201 |
| Gm,NEG / Gm,INT (uS) | 99.1 / 6.82 | 74.0 / 5.09 | 128.5 / 8.91 |
| filter k1 / a, measured per update | 0.305 / 6.1e-3 | 0.571 / 3.8e-3 | 0.186 / 7.3e-3 |
| zero f_z (MHz) | 0.92 | 0.75 | 1.17 |
| static phase error, nominal devices, at the loop's pump current, spe_ps (ps) | 4.3 | 4.3 | 4.2 |
| PFD reference delay / reset pulse (ps) | 321 / 42 | 330 / 57 | 315 / 34 |
| ring and quadrature generator power at 4 GHz (mW) | 0.30 + 0.12 | 0.23 + 0.11 | 0.46 + 0.13 |
| loop: output frequency, last 100 ns (GHz) | 3.99989 | 3.99984 | 3.99982 |
| loop: static phase error, fb after refd, last 100 ns (ps) | 8.4 | 10.1 | 7.0 |
| loop: reference spur from the output edges (dBc) | -78.3 | -84.1 | -77.1 |
| loop: supply power (mW) | 0.39 | 0.32 | 0.57 |
| loop: band, pump code (current) chosen for 4 GHz and f_c = 6.6 MHz | 3, 8 (29.9 uA) | 1, 10 (33.1 uA) | 5, 8 (38.0 uA) |

The reference spur is read from the output's edge times over the last 100 ns (25 reference
cycles, the reference an ideal source): at -77 to -84 dBc it is near what the edge
interpolation of a 4 to 5 ps time step resolves, far under the limit.

Plots (small PNGs from the same run, drawn by the benches themselves: bench/blocks.py and
bench/loopbench.py; `make blocks` and `make loop` redraw them): docs/tuning_tt.png (the eight
bands at tt), docs/lock_tt.png (the transistor loop's lock transient at tt).

## Two commands for a fresh machine

    make loop     # the whole loop on transistors at N = 16, CORNER=tt by default
    make check    # the tests: the whole sign-off (`signoff run signoff/inskew.toml`)

`make blocks CORNER=ss` benches every leaf at one corner; `make deps` installs what the
targets use (numpy, matplotlib); `.ci/run` installs everything and runs `make check`.

## Sign-off

The project needs `signoff`, the project's sign-off tool (on PATH; it judges, it builds
nothing). `make check` runs `signoff run signoff/inskew.toml`: every bench at every corner
(tt, ss, ff) and every planted fault, against the specification's limits in
signoff/inskew.limits.toml (an equal copy of the locked file). Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints first.

## Notes

- **Bench time (design review DR9).** A 20 ns run of the whole top deck (529 devices, 4071
  time points at a largest step of 5 ps) took 83.6 s of ngspice CPU at tt
  (`make time-top`, commit 29e1116), about 420 s per 100 ns of loop. The loop bench therefore
  runs 250 ns, not the architecture's 400: lock settles within about 100 ns at every corner,
  and its figures take the last 100 ns. Measured in the sign-off run above (9 jobs on 8
  cores, one ngspice thread each): blocks 289 / 267 / 326 s and loop 1023 / 989 / 1273 s of wall time at tt / ss / ff (the ngspice CPU within 4 s of each), and the planted fault's three blocks reruns 140 s in all. The whole sign-off (.ci/run on a clean clone) took 24
  minutes of wall time. The architecture's budgets are reset to: blocks 6 min, loop 25 min
  a corner.
- **How each run is checked (DR7).** bench/spicerun.py refuses a run whose ngspice exits
  non-zero, prints a fatal line, or stops short of its stop time (the bench then exits 1);
  frequencies come only from full-swing cycles, and the loop's figures only when every fb
  edge of the last 100 ns lies within the 250 ps lock window. The planted fault
  tests/faults/ring_no_start.patch (the ring's twist removed) must fail row fmin; the
  sign-off run shows it does.
- **Starting the loop.** The top has no DC operating point that ngspice finds (dynamic TSPC
  nodes, floating band switches), so the loop bench starts from initial conditions: the bias,
  pump and gm nets from an operating point solved with the clocked leaves held still, the
  ring from a running pattern, vint from two open-loop runs of the top deck. At ff the
  models stop now and then on "timestep too small" at a 5 ps step; the run is then repeated
  at 4 ps and then 3 ps, in that order, and says so.
- **Loop set-up from measured gains.** The ring gives about 4.2 GHz/V of KVCO_I and
  1.1 GHz/V of KVCO_P at tt near 4 GHz, against the plan's 2.5 and 0.85, so the loop bench
  chooses the pump code for f_c = 6.6 MHz from the measured KVCO_P, Gm,NEG and pump
  currents of its own corner (code 8 at tt and ff, 10 at ss), as the trim will. The blocks
  bench takes gm's static phase error at that same pump current, not at the plan's 39 uA.
- **Open items** are on signoff/pending: the model, noise, quadrature mismatch, logic and
  flow benches; the replica's tracking of Gm,NEG over corners (icp_reff_v moves +17 % at
  ss against the +-2 % of the bandwidth budget); Gm's linearity and output range at ss and
  ff; the band-drift case of the second review.
- docs/review.md holds the review table, docs/failures.md the design failures met,
  docs/bringup.md how the loop was closed block by block, docs/interfaces.md the ports and
  levels of every leaf.
