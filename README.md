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

RESULTS_TABLE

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

NOTES
