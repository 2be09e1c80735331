# Inskew leaf interfaces

The contract between the leaves in spice/, refining the port table of the architecture
(Inskew architecture, section "Blocks, one file each"). Every leaf is `.subckt NAME vdd vss
PORTS...`, one file `spice/NAME.spice`, hand-written on the ASAP7 models (nmos_lvt, pmos_lvt,
nmos_slvt, pmos_slvt, nmos_rvt, pmos_rvt; device names start with N).

## Conventions

- Supply vdd is 0.665 to 0.735 V; every logic signal swings rail to rail.
- Every R and C that is a design element is written `{value*rscale}` or `{value*cscale}`.
- Every internal net of a leaf carries `{0.15f*wire}` to vss; the top puts `{1f*wire}` on each
  net between leaves and 10 fF on each quadrature output.
- Each device has a short comment beside it giving the reason for its size.
- Currents between leaves are delivered as currents: bias sources (PMOS mirror outputs) into
  a diode-connected NMOS of the receiving leaf at its port.

## Polarity

Loop sign: ref leading fb (ring too slow) gives UP, the pump sources charge into vx, vprop
rises, the ring speeds up. Gm,NEG sinks Gm,NEG x (vprop - vref) from vx; Gm,INT sources
Gm,INT x (vprop - vref) into vint. Higher vint or vprop = faster ring. Band code b2 b1 b0
(binary, b0 the LSB): 0 fastest, 7 slowest ("band code up = slower").

## Ports and levels

| leaf | ports after vdd vss | levels |
|---|---|---|
| bias | pd vref vlo vmid vhi ibgm ibcp | pd = 1 powers down. vref = vmid = vdd/2 (resistor ladder); vlo = vmid - 0.1 V, vhi = vmid + 0.1 V. ibgm: gm's tail bias current, sourced into gm's NMOS diode. ibcp: pump unit current I0, sourced into cp's NMOS diode, from a replica of gm's input stage driven by vhi - vlo (design review DR4), about 10 uA at tt |
| pfd | ref fb rstb up upb dn dnb refd | rstb = 0 holds up = dn = 0. refd is ref after the internal 300 ps delay, brought out for lockwin (second review, case 1) |
| lockwin | ref fb up dn early late | ref is pfd's refd. late = fb later than refd by more than about 250 ps, early = fb earlier by more than about 250 ps; each held until the next sample. UP and DN are sampled about 340 ps after refd and fb rise: the PFD's reset pulse and the flop's own delay add to the sample time, so a literal 250 ps sample would flag errors from about 165 ps |
| cp | up upb dn dnb c0 c1 c2 c3 en ibcp vref vx | I = I0 x 1.149^code (code = c3..c0 binary, 0..15), about 10 uA at code 0 and 39 uA at code 9 to 10; en = 0 steers both currents away from vx; off current goes to a buffered copy of vref made inside cp, never to vref itself (second review, case 4) |
| nonovl | ref phr phrb phs phsb | phr = ref high, phs = ref low, each shortened by at least 30 ps of non-overlap |
| dtlf | vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref | C1 = 227 fF on vx, C2 = 23 fF on vprop, C3 = 2 pF on vint (all x cscale). SW1 joins vx to vprop during phs when hold = 0. preset = 1 ties vint to the level vsel picks (vsel1 vsel0: 00 vmid, 01 vlo, 10 vhi, 11 vmid) and vprop, vx to vref |
| gm | inp inn phr hold ibgm outneg outint | inp = vprop, inn = vref. One degenerated input pair, two scaled outputs: outneg sinks Gm,NEG = 100 uS x (inp - inn) from vx, outint sources Gm,INT = 6.8 uS x (inp - inn) into vint, both only while phr = 1 and hold = 0 |
| vco | vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 | ph k lags ph0 by k x 45 degrees. vint 0.15..0.55 V and vprop about vdd/2 each drive only a follower's gate inside vco (vprop about 1 fF); the followers' outputs are summed 5 : 1 into one starving gate, so KVCO_P / KVCO_I = 1/5 by construction (measured 0.198 to 0.209 at the lock points of N = 12..18, tt / ss / ff and both supply ends). Near 4 GHz KVCO_I (chord vlo..vhi of the band) is 4.6 to 5.2 GHz/V and KVCO_P 1.0 to 1.2 GHz/V over the corners; the loop is set from the measured values (kvco_b*, kvcop_b*). Each band bit drives one inverter inside vco. The leaf draws about 0.72 mW at 4 GHz at tt |
| div | ck n0 n1 n2 n3 n4 rstb fb | N = n4..n0 binary, 12..18; rstb = 0 holds the divider reset and must last at least 12 ck cycles; fb rises once every N ck cycles, retimed on ck. n2 is not decoded: over 12..18, n2 = n3 = not n4 |
| quad | i0 i45 i90 i135 i180 i225 i270 i315 q0 q90 q180 q270 ck | i0..i315 = ph0..ph7. q0..q270 are ph0, ph2, ph4, ph6 through matched two-inverter chains; ck is one inverter from ph5 (in phase with ph1); ph1, ph3, ph7 drive dummy inverters loaded like ck, so every odd ring node carries the same load |

The quad leaf carries the eight ring phases, where the architecture's table names only
four: the divider's buffer and its dummies sit in it, so its ports are all eight phases and
ck. The pfd leaf has one port more than the architecture's table, refd (second review, case
1).
