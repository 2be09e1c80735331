* quad: Inskew quadrature generator and ring-phase load balancer.
*
* Ports: vdd vss i0 i45 i90 i135 i180 i225 i270 i315 q0 q90 q180 q270 ck
*   i0..i315  the eight ring phases ph0..ph7 (i k*45 = ph k)
*   q0 q90 q180 q270  ph0, ph2, ph4, ph6 through matched two-inverter chains (same polarity);
*                     each drives a 10 fF strobe-path load placed at the top level
*   ck        the divider's clock: one inverter from ph5 (i225), so ck is in phase with ph1,
*             one gate delay later; it drives div's ck input
*
* Topology. The even phases meet the first inverters of four identical chains; the odd phases
* meet single inverters of one size: the ck buffer on ph5 and dummies on ph1, ph3, ph7, each
* dummy loaded like ck (div's input stand-in and the top's wire), so the four odd ring nodes
* carry equal loads and so do the four even ones. A difference between the odd and the even
* load does not move the quadrature outputs: each pair of adjacent q phases is two ring
* stages apart, one odd and one even. Two inverters per chain keep the polarity, with a
* fan-out of about four at each step; the chains are short and identical for spacing.
.subckt quad vdd vss i0 i45 i90 i135 i180 i225 i270 i315 q0 q90 q180 q270 ck

* --- quadrature chains, first stage: in units, each with its own threshold offset ---
* The specification gives every device a 10 mV sigma threshold offset whatever its size; a
* unit's offset moves q's edge by its share of the stage's current, so k units move it by
* the mean of k offsets. With one device each, the NMOS of this stage moved q's rising edge
* by 0.55 ps per 10 mV at ss (the ring node's slow edge turns a threshold into time), the
* PMOS by 0.26 ps and stage 2's PMOS by 0.27 ps: together a third of the spacing error's
* variance over dies, the ring's devices the rest (bench/quad_sens.py, ss, band 2, vint
* 0.334 V, design runs). slvt for its larger overdrive.
Np1_q0_0   m_q0   i0   vdd vdd pmos_slvt l=20n nfin=2   $ PMOS 3 units x 2 fins (6): fan-out 3 to stage 2; ring-node load about 1 fF
Np1_q0_1   m_q0   i0   vdd vdd pmos_slvt l=20n nfin=2   $ second unit
Np1_q0_2   m_q0   i0   vdd vdd pmos_slvt l=20n nfin=2   $ third unit
Nn1_q0_0   m_q0   i0   vss vss nmos_slvt l=20n nfin=1   $ NMOS 4 units x 1 fin (4), PMOS:NMOS 3:2 for equal edges; it sets q's rising edge, so most units
Nn1_q0_1   m_q0   i0   vss vss nmos_slvt l=20n nfin=1   $ second unit
Nn1_q0_2   m_q0   i0   vss vss nmos_slvt l=20n nfin=1   $ third unit
Nn1_q0_3   m_q0   i0   vss vss nmos_slvt l=20n nfin=1   $ fourth unit
Np1_q90_0  m_q90  i90  vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q90_1  m_q90  i90  vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q90_2  m_q90  i90  vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Nn1_q90_0  m_q90  i90  vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q90_1  m_q90  i90  vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q90_2  m_q90  i90  vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q90_3  m_q90  i90  vss vss nmos_slvt l=20n nfin=1   $ as q0
Np1_q180_0 m_q180 i180 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q180_1 m_q180 i180 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q180_2 m_q180 i180 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Nn1_q180_0 m_q180 i180 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q180_1 m_q180 i180 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q180_2 m_q180 i180 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q180_3 m_q180 i180 vss vss nmos_slvt l=20n nfin=1   $ as q0
Np1_q270_0 m_q270 i270 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q270_1 m_q270 i270 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Np1_q270_2 m_q270 i270 vdd vdd pmos_slvt l=20n nfin=2   $ as q0
Nn1_q270_0 m_q270 i270 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q270_1 m_q270 i270 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q270_2 m_q270 i270 vss vss nmos_slvt l=20n nfin=1   $ as q0
Nn1_q270_3 m_q270 i270 vss vss nmos_slvt l=20n nfin=1   $ as q0

* --- quadrature chains, second stage: 10 fF + 1 fF wire with edges near 6 ps at 4 GHz ---
Np2_q0_0   q0     m_q0   vdd vdd pmos_slvt l=20n nfin=6   $ PMOS 3 units x 6 fins (18): 11 fF, fan-out about 2; a faster edge moves less per mV (0.37 ps per 10 mV at lvt 9 fins, 0.18 at slvt 18, one device, tt)
Np2_q0_1   q0     m_q0   vdd vdd pmos_slvt l=20n nfin=6   $ second unit
Np2_q0_2   q0     m_q0   vdd vdd pmos_slvt l=20n nfin=6   $ third unit
Nn2_q0     q0     m_q0   vss vss nmos_slvt l=20n nfin=12  $ PMOS:NMOS 3:2 as stage 1; one device (it pulls q down: it moves q's rising edge by 0.06 ps per 10 mV at ss)
Np2_q90_0  q90    m_q90  vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q90_1  q90    m_q90  vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q90_2  q90    m_q90  vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Nn2_q90    q90    m_q90  vss vss nmos_slvt l=20n nfin=12  $ as q0
Np2_q180_0 q180   m_q180 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q180_1 q180   m_q180 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q180_2 q180   m_q180 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Nn2_q180   q180   m_q180 vss vss nmos_slvt l=20n nfin=12  $ as q0
Np2_q270_0 q270   m_q270 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q270_1 q270   m_q270 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Np2_q270_2 q270   m_q270 vdd vdd pmos_slvt l=20n nfin=6   $ as q0
Nn2_q270   q270   m_q270 vss vss nmos_slvt l=20n nfin=12  $ as q0

* --- divider buffer on ph5 (ck in phase with ph1) and its dummies on ph1, ph3, ph7 ---
Np_ck    ck     i225 vdd vdd pmos_slvt l=20n nfin=6   $ same input as the chains' first stage, so
Nn_ck    ck     i225 vss vss nmos_slvt l=20n nfin=4   $ odd and even ring nodes carry equal loads
Np_d1    o_d1   i45  vdd vdd pmos_slvt l=20n nfin=6   $ dummy on ph1, same as the ck buffer
Nn_d1    o_d1   i45  vss vss nmos_slvt l=20n nfin=4   $ dummy on ph1
Np_d3    o_d3   i135 vdd vdd pmos_slvt l=20n nfin=6   $ dummy on ph3
Nn_d3    o_d3   i135 vss vss nmos_slvt l=20n nfin=4   $ dummy on ph3
Np_d7    o_d7   i315 vdd vdd pmos_slvt l=20n nfin=6   $ dummy on ph7
Nn_d7    o_d7   i315 vss vss nmos_slvt l=20n nfin=4   $ dummy on ph7

* --- dummy loads: what ck drives (div's ck input, 0.8 fF measured at tt, plus the top's 1 fF
* wire), so the dummies switch like the ck buffer (an open output also rang under trap) ---
Cd_d1     o_d1   vss {0.8f*cscale}
Cd_d3     o_d3   vss {0.8f*cscale}
Cd_d7     o_d7   vss {0.8f*cscale}
Cx_d1     o_d1   vss {1f*wire}
Cx_d3     o_d3   vss {1f*wire}
Cx_d7     o_d7   vss {1f*wire}

* --- wire load on every internal net ---
Cw_m_q0   m_q0   vss {0.15f*wire}
Cw_m_q90  m_q90  vss {0.15f*wire}
Cw_m_q180 m_q180 vss {0.15f*wire}
Cw_m_q270 m_q270 vss {0.15f*wire}
Cw_o_d1   o_d1   vss {0.15f*wire}
Cw_o_d3   o_d3   vss {0.15f*wire}
Cw_o_d7   o_d7   vss {0.15f*wire}
.ends quad
