* vco: Inskew ring VCO, four pseudo-differential stages, two control inputs, three band bits.
*
* Ports: vdd vss vint vprop b0 b1 b2 ph0..ph7
*   vint   integral control, 0.15..0.55 V, higher = faster (KVCO_I about 3 x KVCO_P)
*   vprop  proportional control, about vdd/2, higher = faster
*   b2 b1 b0  band code, binary, 0 fastest, 7 slowest (logic levels, each drives one gate pair)
*   ph0..ph7  ring phases, ph k lags ph0 by k x 45 degrees, rail to rail
*
* Topology. Eight inverters a0->a1->a2->a3->b0->b1->b2->b3->a0 (an even loop: the twist a3->b0,
* b3->a0 makes it four differential stages), with a cross-coupled keeper pair on each stage
* (a_k, b_k) that forces the two outputs of a stage apart. The loop also has a latched state
* (second review, case 2: a_k = b_k, alternating stage to stage) that every main inverter agrees
* with; in it each keeper pair sees equal inputs and acts as a negative resistance across its
* stage. Keepers of 4 fins (a third of the main drive) make that resistance win, so the state is
* unstable and the ring leaves it alone (benched from .ic at every corner); 2 fins held it.
* Each main inverter is split: a fixed part tied to the rails (keeps the swing rail to rail and
* sets the band's floor at vint = 0.15 V) and a starved part on the shared rails vsp / vsn.
* vsn is fed by Nint (gate vint) and Nprop (gate vprop), matched devices in the ratio 4 : 1
* in fins (KVCO_I : KVCO_P about 3.5 : 1 through one starving path); a replica pair (Nintr, Npropr) feeds the
* PMOS diode Npd, mirrored by Nph onto vsp, so both edges are tuned alike.
* Band bank: on each ring node, MOS capacitors of 1, 2 and 4 units (NMOS, gate on the node),
* their source/drain on band lines nb0..nb2 = not b0..b2 from local inverters. A gate
* capacitor does not follow cscale: ideal capacitors here (x1.2 at ss, x0.8 at ff) widened
* the slow corner's band steps until adjacent bands no longer overlapped at ss.
* Ring devices use L = 50 nm (2.5 x minimum, for flicker; the speed at ss allows it, 40 nm
* ran the bands higher than needed); the bank uses L = 360 nm, nfin 2 per unit (capacitance
* from channel area, little overlap capacitance left on the node when a bit is off).
*
* Phase map (a ring node to its port): each inverter inverts and delays by T/8, so
*   a0 = ph0, b1 = ph1, a2 = ph2, b3 = ph3, b0 = ph4, a1 = ph5, b2 = ph6, a3 = ph7.
.subckt vco vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* --- starving bias: l=50n devices, vint : vprop = 4 : 1 in fins (sets the KVCO ratio) ---
Nint   vsn  vint  vss vss nmos_lvt l=50n nfin=12  $ integral path, 4 units of Nprop
Nprop  vsn  vprop vss vss nmos_lvt l=50n nfin=3   $ proportional path, 1 unit: KVCO_P about KVCO_I / 4 (4 fins gave 1.5 GHz/V, so the trim's pump current fell to 23 uA and gm's offsets cost up to 125 ps)
Nintr  vbp  vint  vss vss nmos_lvt l=50n nfin=12  $ replica of Nint for the PMOS side
Npropr vbp  vprop vss vss nmos_lvt l=50n nfin=3   $ replica of Nprop for the PMOS side
Npd    vbp  vbp   vdd vdd pmos_lvt l=50n nfin=12  $ diode of the PMOS mirror, 1 : 1 with Nph
Nph    vsp  vbp   vdd vdd pmos_lvt l=50n nfin=12  $ PMOS starving head, 1 : 1 mirror
Csn    vsn  vss {20f*cscale}   $ holds vsn over a cycle (the eight starved halves draw in turn)
Csp    vsp  vss {20f*cscale}   $ holds vsp likewise

* --- main inverters: out in, fixed part (pf 2 / nf 1) + starved part (ps 10 / ns 7) ---
* the starved part carries most of the drive: vint spans 28 to 38 % of frequency in a band
Npf_a1 ph5 ph0 vdd vdd pmos_lvt l=50n nfin=2   $ fixed pull-up: band floor, full swing
Nps_a1 ph5 ph0 vsp vdd pmos_lvt l=50n nfin=10  $ starved pull-up
Nnf_a1 ph5 ph0 vss vss nmos_lvt l=50n nfin=1   $ fixed pull-down
Nns_a1 ph5 ph0 vsn vss nmos_lvt l=50n nfin=7   $ starved pull-down
Npf_a2 ph2 ph5 vdd vdd pmos_lvt l=50n nfin=2   $ as a1
Nps_a2 ph2 ph5 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_a2 ph2 ph5 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_a2 ph2 ph5 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_a3 ph7 ph2 vdd vdd pmos_lvt l=50n nfin=2   $ as a1
Nps_a3 ph7 ph2 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_a3 ph7 ph2 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_a3 ph7 ph2 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_b0 ph4 ph7 vdd vdd pmos_lvt l=50n nfin=2   $ as a1 (the twist a3 -> b0)
Nps_b0 ph4 ph7 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_b0 ph4 ph7 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_b0 ph4 ph7 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_b1 ph1 ph4 vdd vdd pmos_lvt l=50n nfin=2   $ as a1
Nps_b1 ph1 ph4 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_b1 ph1 ph4 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_b1 ph1 ph4 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_b2 ph6 ph1 vdd vdd pmos_lvt l=50n nfin=2   $ as a1
Nps_b2 ph6 ph1 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_b2 ph6 ph1 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_b2 ph6 ph1 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_b3 ph3 ph6 vdd vdd pmos_lvt l=50n nfin=2   $ as a1
Nps_b3 ph3 ph6 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_b3 ph3 ph6 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_b3 ph3 ph6 vsn vss nmos_lvt l=50n nfin=7   $ as a1
Npf_a0 ph0 ph3 vdd vdd pmos_lvt l=50n nfin=2   $ as a1 (the twist b3 -> a0)
Nps_a0 ph0 ph3 vsp vdd pmos_lvt l=50n nfin=10  $ as a1
Nnf_a0 ph0 ph3 vss vss nmos_lvt l=50n nfin=1   $ as a1
Nns_a0 ph0 ph3 vsn vss nmos_lvt l=50n nfin=7   $ as a1

* --- cross-coupled keepers, one inverter each way per stage, on the fixed rails ---
* a third of the main drive: holds a_k, b_k complementary and makes the latched state unstable
Nkp_a0 ph0 ph4 vdd vdd pmos_lvt l=50n nfin=4   $ keeper a0 <- b0
Nkn_a0 ph0 ph4 vss vss nmos_lvt l=50n nfin=4   $ keeper a0 <- b0
Nkp_b0 ph4 ph0 vdd vdd pmos_lvt l=50n nfin=4   $ keeper b0 <- a0
Nkn_b0 ph4 ph0 vss vss nmos_lvt l=50n nfin=4   $ keeper b0 <- a0
Nkp_a1 ph5 ph1 vdd vdd pmos_lvt l=50n nfin=4   $ keeper a1 <- b1
Nkn_a1 ph5 ph1 vss vss nmos_lvt l=50n nfin=4   $ keeper a1 <- b1
Nkp_b1 ph1 ph5 vdd vdd pmos_lvt l=50n nfin=4   $ keeper b1 <- a1
Nkn_b1 ph1 ph5 vss vss nmos_lvt l=50n nfin=4   $ keeper b1 <- a1
Nkp_a2 ph2 ph6 vdd vdd pmos_lvt l=50n nfin=4   $ keeper a2 <- b2
Nkn_a2 ph2 ph6 vss vss nmos_lvt l=50n nfin=4   $ keeper a2 <- b2
Nkp_b2 ph6 ph2 vdd vdd pmos_lvt l=50n nfin=4   $ keeper b2 <- a2
Nkn_b2 ph6 ph2 vss vss nmos_lvt l=50n nfin=4   $ keeper b2 <- a2
Nkp_a3 ph7 ph3 vdd vdd pmos_lvt l=50n nfin=4   $ keeper a3 <- b3
Nkn_a3 ph7 ph3 vss vss nmos_lvt l=50n nfin=4   $ keeper a3 <- b3
Nkp_b3 ph3 ph7 vdd vdd pmos_lvt l=50n nfin=4   $ keeper b3 <- a3
Nkn_b3 ph3 ph7 vss vss nmos_lvt l=50n nfin=4   $ keeper b3 <- a3

* --- band bank: per node 1, 2, 4 unit MOS capacitors (NMOS, gate on the ring node), their
* source/drain on the band line nb_k = not b_k: b_k = 1 pulls nb_k low and the capacitor inverts
* over the upper part of the swing; b_k = 0 holds nb_k at vdd, so the channel never forms and only
* the overlap capacitance is left. Gate capacitance does not follow cscale, so the bank's step
* is the same at every corner (an ideal capacitor's 1.2 : 0.8 spread left no overlap at ss) ---
Nbp0 nb0 b0 vdd vdd pmos_lvt l=20n nfin=4   $ band-line driver, holds nb0 against 8 x 1 units
Nbn0 nb0 b0 vss vss nmos_lvt l=20n nfin=4   $ band-line driver
Nbp1 nb1 b1 vdd vdd pmos_lvt l=20n nfin=8   $ band-line driver, holds nb1 against 8 x 2 units
Nbn1 nb1 b1 vss vss nmos_lvt l=20n nfin=8   $ band-line driver
Nbp2 nb2 b2 vdd vdd pmos_lvt l=20n nfin=16   $ band-line driver, holds nb2 against 8 x 4 units
Nbn2 nb2 b2 vss vss nmos_lvt l=20n nfin=16   $ band-line driver
Ncb0_0 nb0 ph0 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_0 nb1 ph0 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_0 nb2 ph0 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_1 nb0 ph1 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_1 nb1 ph1 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_1 nb2 ph1 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_2 nb0 ph2 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_2 nb1 ph2 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_2 nb2 ph2 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_3 nb0 ph3 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_3 nb1 ph3 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_3 nb2 ph3 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_4 nb0 ph4 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_4 nb1 ph4 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_4 nb2 ph4 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_5 nb0 ph5 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_5 nb1 ph5 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_5 nb2 ph5 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_6 nb0 ph6 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_6 nb1 ph6 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_6 nb2 ph6 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4
Ncb0_7 nb0 ph7 nb0 vss nmos_lvt l=360n nfin=2   $ bit 0 unit x 1
Ncb1_7 nb1 ph7 nb1 vss nmos_lvt l=360n nfin=4   $ bit 1 unit x 2
Ncb2_7 nb2 ph7 nb2 vss nmos_lvt l=360n nfin=8   $ bit 2 unit x 4

* --- wire load on every internal net (ring nodes are ports: the top loads them) ---
Cw_vsn vsn vss {0.15f*wire}
Cw_vsp vsp vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_nb0 nb0 vss {0.15f*wire}
Cw_nb1 nb1 vss {0.15f*wire}
Cw_nb2 nb2 vss {0.15f*wire}
.ends vco
