* quad.sp: the ring (leaf vco) and the quadrature generator (leaf quad) near 4 GHz, with the
* loads that spice/inskew.spice gives them: 1 fF x wire on every ring phase and on ck, 10 fF
* of strobe-path load + 1 fF x wire on each quadrature output, and the divider (leaf div, N =
* 16, running) on ck as the real load of the ck buffer. vint and vprop come from ideal
* sources (in the top they sit on C3 = 4.5 pF and C2 = 23 fF, which the followers' gates do
* not move). The ring starts from the operating point with its nodes held in a running pattern
* (.ic), so the followers and the rails start settled.
*
* Runs alone at tt (`ngspice -b bench/decks/quad.sp` from the project's root) at the
* parameters below (band 3, vint at vmid: near 4 GHz at tt) and prints its measures: the
* period of q0 and the four rising-edge spacings q0->q90->q180->q270->q0 over one cycle, and
* q0's high time. bench/quad.py sets band and vint for each corner from its own runs, runs
* this deck on the bench's netlist and on 16 seeded netlists that it writes (run_deck's
* netlist=: every device of vco and quad with a delvtrand; the kit has no mismatch models),
* and measures every edge of the cycles after the start from the waveforms it writes.
*
* Time step: 1.2 ps, at least 200 steps a cycle up to 4.16 GHz (jitter-grade steps, Inskew
* known-here notes; bench/quad.py judges runs within 1 % of 4 GHz).
* Length 1.95 ns: 0.2 ns for the ring to settle from its held start (at tt the spacings of the
* first cycle after release, 0.27 ns into the run, were within 0.01 ps of the tenth), then
* about 6 cycles at 4 GHz, of which bench/quad.py averages the first 5 whole cycles.
.include corner.inc
.include leaves.inc
.param vint=0.35
.param vprop=0.35
.param bit0=1
.param bit1=1
.param bit2=0

vdd   vdd  0 {vdd}
vss   vss  0 0
vvint vint 0 {vint}
vvprp vprop 0 {vprop}
vb0   b0   0 {bit0*vdd}
vb1   b1   0 {bit1*vdd}
vb2   b2   0 {bit2*vdd}
* N = 16 (n4..n0 = 10000), divider running
vn0   n0   0 0
vn1   n1   0 0
vn2   n2   0 0
vn3   n3   0 0
vn4   n4   0 {vdd}
vrstb rstb 0 {vdd}

Xvco  vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
Xquad vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q90 q180 q270 ck quad
Xdiv  vdd vss ck n0 n1 n2 n3 n4 rstb fb div

* the top's wire loads between leaves (1 fF x wire) on the nets of this deck
Cw_ph0  ph0  vss {1f*wire}
Cw_ph1  ph1  vss {1f*wire}
Cw_ph2  ph2  vss {1f*wire}
Cw_ph3  ph3  vss {1f*wire}
Cw_ph4  ph4  vss {1f*wire}
Cw_ph5  ph5  vss {1f*wire}
Cw_ph6  ph6  vss {1f*wire}
Cw_ph7  ph7  vss {1f*wire}
Cw_ck   ck   vss {1f*wire}
Cw_fb   fb   vss {1f*wire}
Cw_vint  vint  vss {1f*wire}
Cw_vprop vprop vss {1f*wire}
Cw_q0   q0   vss {1f*wire}
Cw_q90  q90  vss {1f*wire}
Cw_q180 q180 vss {1f*wire}
Cw_q270 q270 vss {1f*wire}
* the strobe-path load of each quadrature phase (the specification: 10 fF a phase), as in the top
Cl_q0   q0   vss 10f
Cl_q90  q90  vss 10f
Cl_q180 q180 vss 10f
Cl_q270 q270 vss 10f

* start: ring nodes held in a running pattern (every stage complementary, one inconsistency
* at the twist) while the operating point is solved
.ic v(ph0)=0 v(ph5)={vdd} v(ph2)=0 v(ph7)={vdd} v(ph4)={vdd} v(ph1)=0 v(ph6)={vdd} v(ph3)=0
* rshunt: 10 nA/V from every node. The divider's TSPC stages leave dynamic nodes with no DC
* path while ck is held, and at 1 pA/V (the VCO bench's) the operating point failed at tt
* (gmin and source stepping both failed); at 10 nA/V it converges. A dynamic node of the
* divider (about 0.5 fF) droops under 2 mV in half a ck period through it, and the ring's
* period and spacings moved by under 0.002 ps against a run without the divider at 1 pA/V
* (tt, with the first, lvt quadrature chains).
.option method=trap rshunt=1e8

.tran 1.2p 1.95n

* one cycle (q0's 3rd and 4th rising edges, there at any ring frequency above about 1.5 GHz, so
* that no measure fails in the bench's runs): period, spacings, q0's high time
.meas tran period  trig v(q0)   val={vdd/2} rise=3 targ v(q0)   val={vdd/2} rise=4
.meas tran s0_90   trig v(q0)   val={vdd/2} rise=3 targ v(q90)  val={vdd/2} rise=3
.meas tran s90_180 trig v(q90)  val={vdd/2} rise=3 targ v(q180) val={vdd/2} rise=3
.meas tran s180_270 trig v(q180) val={vdd/2} rise=3 targ v(q270) val={vdd/2} rise=3
.meas tran s270_0  trig v(q270) val={vdd/2} rise=3 targ v(q0)   val={vdd/2} rise=4
.meas tran high_q0 trig v(q0)   val={vdd/2} rise=3 targ v(q0)   val={vdd/2} fall=3

.control
run
quit
.endc
.end
