* noise_isf: the ring's impulse sensitivity (ISF), from 49 small charge kicks in one transient
* (the Inskew noise bench, bench/noise.py).
*
* The ring (leaf vco) loaded as in the top: the quadrature generator (leaf quad) with its
* 10 fF strobe loads and 1 fF of wire on each output, the divider's input stand-in on ck
* (0.8 fF, as the VCO bench's) with its wire, 1 fF of wire on each ring phase. vint and vprop
* are held where the loop holds them at lock (vint at the lock point of N = 16 that the logic
* chooses with this corner's model, vprop at vdd/2), the band by b0..b2.
*
* Start: the ring nodes are held at the running pattern of the VCO bench (.ic) while ngspice
* solves the rest; released, the ring runs from its first cycle.
*
* Kicks: a triangular current pulse of 2 hw = 4 ps and charge q into a node (into the ring
* phases ph0..ph7, the starving gate vg, and the starved rails vsn and vsp, which carry the
* foot's and head's noise and half of every starved device's). A kick comes at
*     tk(s, fr) = per (s + fr),
* fr of a cycle into ring cycle s. The ring's and the rails' kicks come first, sorted by fr,
* each two cycles after the one before (so 2 to 2.1 cycles apart): the ring settles in about a
* cycle after a kick on a phase, vsn or vsp, and the edges before the next fix its phase. The
* kicks on vg come last, the first three cycles after the last of the others, then six
* cycles apart: a charge on vg leaves through vg's RC in about 2 cycles, but the followers
* behind R1 and R2 take it up more slowly, and the ring's phase
* still crept by 0.3 ps over the next 3 cycles after a 1 fC kick on vg at ss (a first
* schedule with three cycles after a vg kick gave the kick after it a third of its step).
* The first kick comes at cycle 3: the ring's first cycle after the start runs 2.6 % short,
* the next ones within 0.1 % of each other, and the bench takes its quiet points from cycle 2.
* The ring kicks put four on each phase, fr = (m + 1/2)/32 + k/8 for phase k = m mod 8
* (m = 0..31): on the ring's eight-fold symmetry, 32 points of one node's ISF a 32nd of a
* cycle apart. vg, vsn and vsp take four kicks each, a 16th of a cycle apart. Three pairs
* repeat a kick at 2 q right after it at the same node and fr (ph0 at 0.035, ph3 at 0.905, vg
* at 0.03): the bench compares the two sizes (linear kicks). The bench reads each kick's
* true phase from the edges (the kicks before it move the ring), not from this table.
*
* Trap at a fixed step of per/200 (Inskew known-here notes: 200 steps a cycle for jitter).
* Run alone at tt, band 3 and vint 0.32 V put the ring near 4 GHz.
.include corner.inc
.include leaves.inc
.param bb0=1
.param bb1=1
.param bb2=0
.param vint=0.32
.param q=0.5f
.param per=250p
.param hw=2p
.param ip={q/hw}
.func tk(s, fr) {per*(s + fr)}

vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vss vss 0 0
vvint vint 0 {vint}
vvprop vprop 0 {vdd/2}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
Xv vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
Xq vddq vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q90 q180 q270 ck quad
* the top's wire on every ring phase, the strobe loads and their wire, the divider's input
Cw_ph0 ph0 0 {1f*wire}
Cw_ph1 ph1 0 {1f*wire}
Cw_ph2 ph2 0 {1f*wire}
Cw_ph3 ph3 0 {1f*wire}
Cw_ph4 ph4 0 {1f*wire}
Cw_ph5 ph5 0 {1f*wire}
Cw_ph6 ph6 0 {1f*wire}
Cw_ph7 ph7 0 {1f*wire}
Cl_q0 q0 0 10f
Cl_q90 q90 0 10f
Cl_q180 q180 0 10f
Cl_q270 q270 0 10f
Cw_q0 q0 0 {1f*wire}
Cw_q90 q90 0 {1f*wire}
Cw_q180 q180 0 {1f*wire}
Cw_q270 q270 0 {1f*wire}
Cdiv ck 0 0.8f
Cw_ck ck 0 {1f*wire}
* half the supply, for the crossings below
Vhalf half 0 {vdd/2}
.ic v(ph0)=0 v(ph5)={vdd} v(ph2)=0 v(ph7)={vdd} v(ph4)={vdd} v(ph1)=0 v(ph6)={vdd} v(ph3)=0

* the kicks, one source a node (current into the node)
Ik_ph0 0 ph0 pwl(0 0
+ {tk(3,0.0156)-hw} 0 {tk(3,0.0156)} {ip} {tk(3,0.0156)+hw} 0
+ {tk(5,0.035)-hw} 0 {tk(5,0.035)} {ip} {tk(5,0.035)+hw} 0
+ {tk(7,0.035)-hw} 0 {tk(7,0.035)} {2*ip} {tk(7,0.035)+hw} 0
+ {tk(23,0.2656)-hw} 0 {tk(23,0.2656)} {ip} {tk(23,0.2656)+hw} 0
+ {tk(47,0.5156)-hw} 0 {tk(47,0.5156)} {ip} {tk(47,0.5156)+hw} 0
+ {tk(71,0.7656)-hw} 0 {tk(71,0.7656)} {ip} {tk(71,0.7656)+hw} 0
+ )
Ik_ph1 0 ph1 pwl(0 0
+ {tk(17,0.1719)-hw} 0 {tk(17,0.1719)} {ip} {tk(17,0.1719)+hw} 0
+ {tk(39,0.4219)-hw} 0 {tk(39,0.4219)} {ip} {tk(39,0.4219)+hw} 0
+ {tk(61,0.6719)-hw} 0 {tk(61,0.6719)} {ip} {tk(61,0.6719)+hw} 0
+ {tk(85,0.9219)-hw} 0 {tk(85,0.9219)} {ip} {tk(85,0.9219)+hw} 0
+ )
Ik_ph2 0 ph2 pwl(0 0
+ {tk(11,0.0781)-hw} 0 {tk(11,0.0781)} {ip} {tk(11,0.0781)+hw} 0
+ {tk(29,0.3281)-hw} 0 {tk(29,0.3281)} {ip} {tk(29,0.3281)+hw} 0
+ {tk(53,0.5781)-hw} 0 {tk(53,0.5781)} {ip} {tk(53,0.5781)+hw} 0
+ {tk(75,0.8281)-hw} 0 {tk(75,0.8281)} {ip} {tk(75,0.8281)+hw} 0
+ )
Ik_ph3 0 ph3 pwl(0 0
+ {tk(21,0.2344)-hw} 0 {tk(21,0.2344)} {ip} {tk(21,0.2344)+hw} 0
+ {tk(45,0.4844)-hw} 0 {tk(45,0.4844)} {ip} {tk(45,0.4844)+hw} 0
+ {tk(67,0.7344)-hw} 0 {tk(67,0.7344)} {ip} {tk(67,0.7344)+hw} 0
+ {tk(81,0.905)-hw} 0 {tk(81,0.905)} {ip} {tk(81,0.905)+hw} 0
+ {tk(83,0.905)-hw} 0 {tk(83,0.905)} {2*ip} {tk(83,0.905)+hw} 0
+ {tk(89,0.9844)-hw} 0 {tk(89,0.9844)} {ip} {tk(89,0.9844)+hw} 0
+ )
Ik_ph4 0 ph4 pwl(0 0
+ {tk(15,0.1406)-hw} 0 {tk(15,0.1406)} {ip} {tk(15,0.1406)+hw} 0
+ {tk(35,0.3906)-hw} 0 {tk(35,0.3906)} {ip} {tk(35,0.3906)+hw} 0
+ {tk(59,0.6406)-hw} 0 {tk(59,0.6406)} {ip} {tk(59,0.6406)+hw} 0
+ {tk(79,0.8906)-hw} 0 {tk(79,0.8906)} {ip} {tk(79,0.8906)+hw} 0
+ )
Ik_ph5 0 ph5 pwl(0 0
+ {tk(9,0.0469)-hw} 0 {tk(9,0.0469)} {ip} {tk(9,0.0469)+hw} 0
+ {tk(27,0.2969)-hw} 0 {tk(27,0.2969)} {ip} {tk(27,0.2969)+hw} 0
+ {tk(49,0.5469)-hw} 0 {tk(49,0.5469)} {ip} {tk(49,0.5469)+hw} 0
+ {tk(73,0.7969)-hw} 0 {tk(73,0.7969)} {ip} {tk(73,0.7969)+hw} 0
+ )
Ik_ph6 0 ph6 pwl(0 0
+ {tk(19,0.2031)-hw} 0 {tk(19,0.2031)} {ip} {tk(19,0.2031)+hw} 0
+ {tk(41,0.4531)-hw} 0 {tk(41,0.4531)} {ip} {tk(41,0.4531)+hw} 0
+ {tk(65,0.7031)-hw} 0 {tk(65,0.7031)} {ip} {tk(65,0.7031)+hw} 0
+ {tk(87,0.9531)-hw} 0 {tk(87,0.9531)} {ip} {tk(87,0.9531)+hw} 0
+ )
Ik_ph7 0 ph7 pwl(0 0
+ {tk(13,0.1094)-hw} 0 {tk(13,0.1094)} {ip} {tk(13,0.1094)+hw} 0
+ {tk(33,0.3594)-hw} 0 {tk(33,0.3594)} {ip} {tk(33,0.3594)+hw} 0
+ {tk(55,0.6094)-hw} 0 {tk(55,0.6094)} {ip} {tk(55,0.6094)+hw} 0
+ {tk(77,0.8594)-hw} 0 {tk(77,0.8594)} {ip} {tk(77,0.8594)+hw} 0
+ )
Ik_vg 0 xv.vg pwl(0 0
+ {tk(92,0.03)-hw} 0 {tk(92,0.03)} {ip} {tk(92,0.03)+hw} 0
+ {tk(98,0.03)-hw} 0 {tk(98,0.03)} {2*ip} {tk(98,0.03)+hw} 0
+ {tk(104,0.0925)-hw} 0 {tk(104,0.0925)} {ip} {tk(104,0.0925)+hw} 0
+ {tk(110,0.155)-hw} 0 {tk(110,0.155)} {ip} {tk(110,0.155)+hw} 0
+ {tk(116,0.2175)-hw} 0 {tk(116,0.2175)} {ip} {tk(116,0.2175)+hw} 0
+ )
Ik_vsn 0 xv.vsn pwl(0 0
+ {tk(25,0.295)-hw} 0 {tk(25,0.295)} {ip} {tk(25,0.295)+hw} 0
+ {tk(31,0.3575)-hw} 0 {tk(31,0.3575)} {ip} {tk(31,0.3575)+hw} 0
+ {tk(37,0.42)-hw} 0 {tk(37,0.42)} {ip} {tk(37,0.42)+hw} 0
+ {tk(43,0.4825)-hw} 0 {tk(43,0.4825)} {ip} {tk(43,0.4825)+hw} 0
+ )
Ik_vsp 0 xv.vsp pwl(0 0
+ {tk(51,0.56)-hw} 0 {tk(51,0.56)} {ip} {tk(51,0.56)+hw} 0
+ {tk(57,0.6225)-hw} 0 {tk(57,0.6225)} {ip} {tk(57,0.6225)+hw} 0
+ {tk(63,0.685)-hw} 0 {tk(63,0.685)} {ip} {tk(63,0.685)+hw} 0
+ {tk(69,0.7475)-hw} 0 {tk(69,0.7475)} {ip} {tk(69,0.7475)+hw} 0
+ )

* the last kick (on vg) at 116.2 cycles; the run ends 6 cycles later (at the default per)
* Sparse 1.3, not KLU: this deck ran 5 to 25 % faster with it (design runs at tt)
.option method=trap rshunt=1e12 sparse
.tran 1.25p 30.555n 0 1.25p
.control
set num_threads=1
run
meas tran t_a when v(ph0)=v(half) rise=2
meas tran t_b when v(ph0)=v(half) rise=3
let per_quiet = t_b - t_a
print per_quiet
quit
.endc
.end
