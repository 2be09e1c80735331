* quad_freq.sp: the circuit of quad.sp (the ring, leaf vco, and the quadrature generator, leaf
* quad, with the loads of spice/inskew.spice and the divider, leaf div, on ck) at frequency-grade
* steps, for bench/quad.py's own search of the band and vint that give 4 GHz at this corner:
* the band nearest 4 GHz at vint = vmid, then vint by secant steps. Runs alone at tt
* (`ngspice -b bench/decks/quad_freq.sp` from the project's root) at the parameters below and
* prints the period of ph0 over one cycle (its second to third rising edge, past the first
* edge of the start and there at any ring frequency above about 1.7 GHz, so that the measure
* fails in none of the bench's runs).
*
* Time step: 3.5 ps, at least 50 steps a cycle up to 5.7 GHz (frequency-grade steps, Inskew
* known-here notes; the highest frequency the search meets is band 3 at vmid at ff, about
* 5.1 GHz); 1.2 ns: bench/quad.py averages every full cycle after 0.2 ns, about 3
* near 4 GHz, at least 2 (down to about 3 GHz).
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

.tran 3.5p 1.2n

* one cycle of ph0
.meas tran period trig v(ph0) val={vdd/2} rise=2 targ v(ph0) val={vdd/2} rise=3

.control
run
quit
.endc
.end
