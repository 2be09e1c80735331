* vco: Inskew ring VCO, four pseudo-differential stages, two control inputs, three band bits.
*
* Ports: vdd vss vint vprop b0 b1 b2 ph0..ph7 (as before the redesign)
*   vint   integral control, 0.15..0.55 V, higher = faster (gates only: a follower's input)
*   vprop  proportional control, about vdd/2, higher = faster (gates only: a follower's input)
*   b2 b1 b0  band code, binary, 0 fastest, 7 slowest (logic levels, each drives one gate pair)
*   ph0..ph7  ring phases, ph k lags ph0 by k x 45 degrees, rail to rail
*
* Control (design review L1: KVCO_P / KVCO_I constant by construction). Two identical
* followers copy vint and vprop onto low-impedance nodes x_i, x_p (a PMOS-input OTA whose
* local feedback holds x at its input, an NMOS sink output and a PMOS source, so x can take
* or give the divider's current), and a divider sums them with vdd/2:
*     vg = 0.7 (5 x_i + x_p) / 6 + 0.3 vdd/2      (R1 = 4k, R2 = 20k, R3a = R3b = 15k).
* The followers run at 120 uA a tail (4 x the first 30 uA, pair and mirror 4 x the fins,
* Miller capacitor 4 x): the vint follower's pair and mirror put most of vg's white noise at
* the starving gate, which set the jitter row at ss (docs/attempts/jitter.md, attempt 2).
* vg alone drives the ring's starving foot Nsn and its replica Nsr (which sets the PMOS head
* through Npd/Nph), so f = F(vg, band) and
*     KVCO_P / KVCO_I = (R1 / R2) x (gain of the vprop follower / gain of the vint follower)
* whatever F does: the ring's nonlinearity, process, supply and temperature act on both
* controls alike, and R and C spread cancels in the ratio. A DC sweep of this cell gives the
* ratio 0.201 to 0.213 for vint from vlo - 50 mV to vhi + 50 mV at tt, ss and ff and both
* supply ends (1/5 times the followers' gains; most of the rise is the vint follower at ss
* at low vint); the VCO bench measures it at the lock point of every N (kpki_*).
* The ratio is 1/5, not 1/4: KVCO_I must stay at least 4 GHz/V at the lock point of N = 18
* at ss (the trim's count D of at least 44), and at 1/4 KVCO_P near 4 GHz was 1.35 to 1.56
* GHz/V at tt, so the pump current the loop takes for its bandwidth was low enough to leave
* gm's static phase error under mismatch at 136 ps (blocks at tt, limit 125 ps); it goes as
* KVCO_P. R3a/R3b take 30 % off both gains so KVCO_I near 4 GHz is about 5 GHz/V.
*
* Why a voltage sum and not the technique's two V-to-I converters summed as currents into
* the starving devices (the charge-based discrete-time loop filter dissertation, Section 4.4):
* built and measured here first, this ring's frequency against its starving current is
* log-like near 4 GHz (the slope halves over a 1.6 : 1 current range: the ring runs at 60 to
* 80 % of its unstarved speed at L = 50 nm), so a linear current sum gives a strongly bent
* f(vint); at 0.665 V a converter whose input spans vlo..vhi also needs a rail-to-rail input.
* Driving the foot's gate with the summed voltage keeps the ratio exact with one OTA input
* pair type (PMOS, slvt) that covers vint 0.2 to 0.5 V at every corner. A regulated rail
* (the frequency is linear in vsn) was tried too: with 70 mV across it the foot is in triode
* and the loop's gain was about 2, so it did not regulate.
*
* Tuning curve: f(vg) is S-shaped (the foot turns on, then the rails saturate) with its
* steepest point near vint = vmid at tt, ss and ff (the foot's size sets it there), so the
* lock points, which the band search keeps near vmid, sit on its straightest part, and R3a/R3b
* keep vlo..vhi inside it: the local slope at the lock points of N = 12..18 is 0.96 to 1.11
* times the chord from vlo to vhi over tt, ss and ff (the bench's kpch_n* over kpki_n*).
* Below vint = 0.2 V and above 0.5 V the followers and the foot saturate and the curve
* flattens, monotonic from 0.15 to 0.55 V.
*
* Ring (design review L10): eight inverters a0->a1->a2->a3->b0->b1->b2->b3->a0 (an even loop;
* the twist a3->b0, b3->a0 makes it four differential stages) with cross-coupled keepers on
* each stage (a_k, b_k). The latched state of the even loop (second review, case 2: a_k =
* b_k, alternating stage to stage) is made unstable by keepers of about a third of the main
* drive, as before. Each main inverter has a fixed part on the rails (full swing and the
* band's floor) and a starved part on vsp / vsn. The starved parts have 6 times the fins of
* the first ring, the keepers 5 times, the bank units about 4.3 times, so the ring's own
* capacitance dominates the 1 fF of wire on each phase: fmax falls 4 to 6 % with every wire
* load doubled (19 % before), and the leaf draws about 0.72 mW at 4 GHz at tt with the
* first followers, 0.99 mW with the followers at 4 x (blocks ring_power_mw, make check at
* commit fd8d2e5; budget 1.5 mW). Ring devices keep L = 50 nm (2.5 x minimum, for flicker); the followers' pairs
* 200 nm.
* Units (quadrature spacing over dies): the specification gives every device its own 10 mV
* sigma threshold offset whatever its size, and a ring node's edge moves with the offsets of
* the devices that drive it. Each starved part is three units of a third of its fins and each
* keeper two units of half, so the edge moves by the mean of their offsets; with the chains'
* units of the quad leaf the spacing's sigma over dies is 0.99 ps at ss, 1.65 ps with one
* device each (bench/quad_sens.py, ss, band 2, vint 0.334 V, design runs). The units are
* the one device electrically (the ring's frequency moved by 0.005 %). Under an area-scaled
* mismatch model the split would gain nothing: it answers the per-device model.
* Band bank: on each ring node, MOS capacitors of 1, 2 and 4 units (NMOS, gate on the node),
* their source/drain on band lines nb0..nb2 = not b0..b2 from local inverters. A gate
* capacitor does not follow cscale: ideal capacitors (x1.2 at ss, x0.8 at ff) widened the slow
* corner's band steps until adjacent bands no longer overlapped at ss. The unit's length,
* 340 nm (360 nm before), places each N's lock point where KVCO_P over the trim's chord stays
* inside 0.194 to 0.228 (design review L1): with the quadrature chains in slvt the ring ran
* about 1 % slower and N = 18 at ss locked near vhi in band 1, 0.191; at 340 nm the least is
* 0.199 / 0.195 / 0.201 at tt / ss / ff (python3 bench/blk_vco.py C on commit c4996c5 with
* this change, design runs).
*
* Start: every bias node settles from 0 V in about 1.5 ns (the followers); the ring starts
* from its latched state within 1 ns with no external signal (VCO bench, start_ns).
*
* Phase map (a ring node to its port): each inverter inverts and delays by T/8, so
*   a0 = ph0, b1 = ph1, a2 = ph2, b3 = ph3, b0 = ph4, a1 = ph5, b2 = ph6, a3 = ph7.
.subckt vco vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* --- bias of the followers: one resistor into an NMOS diode, mirrored to a PMOS diode ---
Rbias  vdd nbias {30k*rscale}  $ 10 uA at tt, from the supply (no bias port): it only sets the followers' currents
Nbias  nbias nbias vss vss nmos_lvt l=150n nfin=4  $ diode; l = 150n for mirror accuracy
Nbpn   pbias nbias vss vss nmos_lvt l=150n nfin=4  $ copies the bias current into the PMOS diode
Nbpp   pbias pbias vdd vdd pmos_lvt l=150n nfin=4  $ PMOS diode for the tails and the output sources

* --- follower of vint: PMOS-input OTA, NMOS sink output, PMOS source; x_i = vint ---
Nt_i   t_i pbias vdd vdd pmos_lvt l=150n nfin=48  $ tail, 120 uA at tt: four times the first 30 uA, so the pair's and mirror's white noise at x_i (the most of vg's, docs/attempts/jitter.md) is a quarter in power
Na_i   o_i vint t_i vdd pmos_slvt l=200n nfin=32  $ input pair, 4 x 8 fins at 4 x the current (same Vgs): slvt so vint 0.2..0.5 V keeps the tail and pair saturated; l = 200n for gain and flicker
Nb_i   d_i x_i t_i vdd pmos_slvt l=200n nfin=32  $ feedback side of the pair, matched to Na_i
Nd_i   d_i d_i vss vss nmos_slvt l=150n nfin=64  $ mirror load, slvt at 4 x 16 fins: a low diode voltage leaves the pair room at low vint
No_i   o_i d_i vss vss nmos_slvt l=150n nfin=64  $ mirror output, matched to Nd_i
Nno_i  x_i o_i vss vss nmos_slvt l=50n nfin=24  $ output sink: takes the source's current and the divider's; 24 fins keep its gate (the pair's drain) low enough at vint 0.2 V at ss
Nsrc_i x_i pbias vdd vdd pmos_lvt l=150n nfin=14  $ output source, 35 uA at tt: enough for x_i to give the divider its 10 uA at vint 0.55 V
Cc_i   o_i x_i {40f*cscale}  $ Miller compensation, 4 x 10 fF with the pair's 4 x gm, so gm / Cc and the unity gain stay as at the first size (0.2 to 2.8 GHz over corners and vint with 10 fF); by that scaling, not rerun over corners (the control lag at tt 233.7 ps against 239.9, a design run)

* --- follower of vprop (same cell as vint's): PMOS-input OTA, NMOS sink output, PMOS source; x_p = vprop ---
Nt_p   t_p pbias vdd vdd pmos_lvt l=150n nfin=48  $ as Nt_i
Na_p   o_p vprop t_p vdd pmos_slvt l=200n nfin=32  $ as Na_i
Nb_p   d_p x_p t_p vdd pmos_slvt l=200n nfin=32  $ as Nb_i
Nd_p   d_p d_p vss vss nmos_slvt l=150n nfin=64  $ as Nd_i
No_p   o_p d_p vss vss nmos_slvt l=150n nfin=64  $ as No_i
Nno_p  x_p o_p vss vss nmos_slvt l=50n nfin=24  $ as Nno_i
Nsrc_p x_p pbias vdd vdd pmos_lvt l=150n nfin=14  $ as Nsrc_i
Cc_p   o_p x_p {40f*cscale}  $ as Cc_i

* --- the sum: vg = 0.7 (5 x_i + x_p) / 6 + 0.3 vdd/2, so KVCO_P / KVCO_I = R1 / R2 = 1/5 whatever the ring does ---
R1     x_i vg {4k*rscale}  $ weight of vint; 4k against the followers' output impedance (1 % of the ratio at ss)
R2     x_p vg {20k*rscale}  $ weight of vprop: R2 = 5 R1 sets KVCO_P / KVCO_I = 1/5 (at 1/4 the trim's pump current left gm's static phase error above its row at tt)
R3a    vdd vg {15k*rscale}  $ with R3b: vg leans 30 % toward vdd/2, so both gains are 0.7 of the bare sum: KVCO_I near 4 GHz about 5 GHz/V, and vlo..vhi spans a straighter part of the curve
R3b    vg vss {15k*rscale}  $ equal to R3a: the level it pulls to is vdd/2 = vmid, so vg at vint = vmid stays at vmid
Cg     vg vss {30f*cscale}  $ filters ring kick-back on the starving gates; pole near 2 GHz with R1 || R2 || R3a || R3b (vprop's path); noise of the four about 6 nV/rtHz at vg

* --- starving: vg drives the NMOS foot Nsn and its replica Nsr; Nsr's current, mirrored x 3 by Npd/Nph, feeds vsp ---
Nsn    vsn vg vss vss nmos_lvt l=50n nfin=70  $ NMOS foot; 70 fins put the tuning curve's steepest point near vint = vmid at tt, ss and ff
Nsr    vbp vg vss vss nmos_lvt l=50n nfin=23  $ replica of Nsn at a third of its size (23 : 70)
Npd    vbp vbp vdd vdd pmos_lvt l=50n nfin=24  $ PMOS diode, 1 : 3 with Nph (a third of the foot's current, mirrored x 3)
Nph    vsp vbp vdd vdd pmos_lvt l=50n nfin=72  $ PMOS head, so both edges are tuned alike
Csn    vsn vss {120f*cscale}  $ holds vsn over a cycle (the eight starved halves draw in turn)
Csp    vsp vss {120f*cscale}  $ holds vsp likewise

* --- main inverters: out in, fixed part (pf 4 / nf 2) + starved part (ps 3 x 20 / ns 3 x 14), l = 50n ---
Npf_a1 ph5 ph0 vdd vdd pmos_lvt l=50n nfin=4  $ fixed pull-up: full swing and the band's floor; small, so the starved part carries the tuning
Nps_a1_0 ph5 ph0 vsp vdd pmos_lvt l=50n nfin=20  $ starved pull-up, three units of 20 fins (60 in all): with the bank sets the node's capacitance, so the wire is a few % of it
Nps_a1_1 ph5 ph0 vsp vdd pmos_lvt l=50n nfin=20  $ second unit: each unit takes its own threshold offset, so the edge moves by the mean of three (mismatch: a 10 mV sigma a device)
Nps_a1_2 ph5 ph0 vsp vdd pmos_lvt l=50n nfin=20  $ third unit: the starved pull-ups set the largest share of the quadrature spacing error (bench/quad_sens.py)
Nnf_a1 ph5 ph0 vss vss nmos_lvt l=50n nfin=2  $ fixed pull-down
Nns_a1_0 ph5 ph0 vsn vss nmos_lvt l=50n nfin=14  $ starved pull-down, three units of 14 fins (42 in all)
Nns_a1_1 ph5 ph0 vsn vss nmos_lvt l=50n nfin=14  $ second unit, as Nps_a1_1
Nns_a1_2 ph5 ph0 vsn vss nmos_lvt l=50n nfin=14  $ third unit
Npf_a2 ph2 ph5 vdd vdd pmos_lvt l=50n nfin=4  $ as a1
Nps_a2_0 ph2 ph5 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a2_1 ph2 ph5 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a2_2 ph2 ph5 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_a2 ph2 ph5 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_a2_0 ph2 ph5 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a2_1 ph2 ph5 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a2_2 ph2 ph5 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_a3 ph7 ph2 vdd vdd pmos_lvt l=50n nfin=4  $ as a1
Nps_a3_0 ph7 ph2 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a3_1 ph7 ph2 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a3_2 ph7 ph2 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_a3 ph7 ph2 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_a3_0 ph7 ph2 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a3_1 ph7 ph2 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a3_2 ph7 ph2 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_b0 ph4 ph7 vdd vdd pmos_lvt l=50n nfin=4  $ as a1 (the twist a3 -> b0)
Nps_b0_0 ph4 ph7 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b0_1 ph4 ph7 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b0_2 ph4 ph7 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_b0 ph4 ph7 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_b0_0 ph4 ph7 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b0_1 ph4 ph7 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b0_2 ph4 ph7 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_b1 ph1 ph4 vdd vdd pmos_lvt l=50n nfin=4  $ as a1
Nps_b1_0 ph1 ph4 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b1_1 ph1 ph4 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b1_2 ph1 ph4 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_b1 ph1 ph4 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_b1_0 ph1 ph4 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b1_1 ph1 ph4 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b1_2 ph1 ph4 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_b2 ph6 ph1 vdd vdd pmos_lvt l=50n nfin=4  $ as a1
Nps_b2_0 ph6 ph1 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b2_1 ph6 ph1 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b2_2 ph6 ph1 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_b2 ph6 ph1 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_b2_0 ph6 ph1 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b2_1 ph6 ph1 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b2_2 ph6 ph1 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_b3 ph3 ph6 vdd vdd pmos_lvt l=50n nfin=4  $ as a1
Nps_b3_0 ph3 ph6 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b3_1 ph3 ph6 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_b3_2 ph3 ph6 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_b3 ph3 ph6 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_b3_0 ph3 ph6 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b3_1 ph3 ph6 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_b3_2 ph3 ph6 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Npf_a0 ph0 ph3 vdd vdd pmos_lvt l=50n nfin=4  $ as a1 (the twist b3 -> a0)
Nps_a0_0 ph0 ph3 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a0_1 ph0 ph3 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nps_a0_2 ph0 ph3 vsp vdd pmos_lvt l=50n nfin=20  $ as a1
Nnf_a0 ph0 ph3 vss vss nmos_lvt l=50n nfin=2  $ as a1
Nns_a0_0 ph0 ph3 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a0_1 ph0 ph3 vsn vss nmos_lvt l=50n nfin=14  $ as a1
Nns_a0_2 ph0 ph3 vsn vss nmos_lvt l=50n nfin=14  $ as a1

* --- cross-coupled keepers, one inverter each way per stage, on the fixed rails ---
* a third of the main drive, as before the redesign: holds a_k, b_k complementary and makes the latched state unstable
Nkp_a0_0 ph0 ph4 vdd vdd pmos_lvt l=50n nfin=10  $ keeper a0 <- b0 (first unit of two)
Nkp_a0_1 ph0 ph4 vdd vdd pmos_lvt l=50n nfin=10  $ second unit of 10 fins (20 in all): two offsets averaged, as the starved parts
Nkn_a0_0 ph0 ph4 vss vss nmos_lvt l=50n nfin=10  $ keeper a0 <- b0 (first unit of two)
Nkn_a0_1 ph0 ph4 vss vss nmos_lvt l=50n nfin=10  $ second unit of 10 fins (20 in all): two offsets averaged, as the starved parts
Nkp_b0_0 ph4 ph0 vdd vdd pmos_lvt l=50n nfin=10  $ keeper b0 <- a0
Nkp_b0_1 ph4 ph0 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_b0_0 ph4 ph0 vss vss nmos_lvt l=50n nfin=10  $ keeper b0 <- a0
Nkn_b0_1 ph4 ph0 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_a1_0 ph5 ph1 vdd vdd pmos_lvt l=50n nfin=10  $ keeper a1 <- b1
Nkp_a1_1 ph5 ph1 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_a1_0 ph5 ph1 vss vss nmos_lvt l=50n nfin=10  $ keeper a1 <- b1
Nkn_a1_1 ph5 ph1 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_b1_0 ph1 ph5 vdd vdd pmos_lvt l=50n nfin=10  $ keeper b1 <- a1
Nkp_b1_1 ph1 ph5 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_b1_0 ph1 ph5 vss vss nmos_lvt l=50n nfin=10  $ keeper b1 <- a1
Nkn_b1_1 ph1 ph5 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_a2_0 ph2 ph6 vdd vdd pmos_lvt l=50n nfin=10  $ keeper a2 <- b2
Nkp_a2_1 ph2 ph6 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_a2_0 ph2 ph6 vss vss nmos_lvt l=50n nfin=10  $ keeper a2 <- b2
Nkn_a2_1 ph2 ph6 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_b2_0 ph6 ph2 vdd vdd pmos_lvt l=50n nfin=10  $ keeper b2 <- a2
Nkp_b2_1 ph6 ph2 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_b2_0 ph6 ph2 vss vss nmos_lvt l=50n nfin=10  $ keeper b2 <- a2
Nkn_b2_1 ph6 ph2 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_a3_0 ph7 ph3 vdd vdd pmos_lvt l=50n nfin=10  $ keeper a3 <- b3
Nkp_a3_1 ph7 ph3 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_a3_0 ph7 ph3 vss vss nmos_lvt l=50n nfin=10  $ keeper a3 <- b3
Nkn_a3_1 ph7 ph3 vss vss nmos_lvt l=50n nfin=10  $ second unit
Nkp_b3_0 ph3 ph7 vdd vdd pmos_lvt l=50n nfin=10  $ keeper b3 <- a3
Nkp_b3_1 ph3 ph7 vdd vdd pmos_lvt l=50n nfin=10  $ second unit
Nkn_b3_0 ph3 ph7 vss vss nmos_lvt l=50n nfin=10  $ keeper b3 <- a3
Nkn_b3_1 ph3 ph7 vss vss nmos_lvt l=50n nfin=10  $ second unit

* --- band bank: per node 1, 2, 4 unit MOS capacitors (NMOS, gate on the node), their
* source/drain on the band line nb_k = not b_k: b_k = 1 pulls nb_k low and the capacitor inverts
* over the upper part of the swing; b_k = 0 holds nb_k at vdd, so the channel never forms and only
* the overlap capacitance is left. Gate capacitance does not follow cscale, so the bank's step
* is the same at every corner (an ideal capacitor's 1.2 : 0.8 spread left no overlap at ss) ---
Nbp0   nb0 b0 vdd vdd pmos_lvt l=20n nfin=18  $ band-line driver, holds nb0 against 8 x 1 units
Nbn0   nb0 b0 vss vss nmos_lvt l=20n nfin=18  $ band-line driver
Nbp1   nb1 b1 vdd vdd pmos_lvt l=20n nfin=36  $ band-line driver, holds nb1 against 8 x 2 units
Nbn1   nb1 b1 vss vss nmos_lvt l=20n nfin=36  $ band-line driver
Nbp2   nb2 b2 vdd vdd pmos_lvt l=20n nfin=72  $ band-line driver, holds nb2 against 8 x 4 units
Nbn2   nb2 b2 vss vss nmos_lvt l=20n nfin=72  $ band-line driver
Ncb0_0 nb0 ph0 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_0 nb1 ph0 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_0 nb2 ph0 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_1 nb0 ph1 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_1 nb1 ph1 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_1 nb2 ph1 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_2 nb0 ph2 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_2 nb1 ph2 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_2 nb2 ph2 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_3 nb0 ph3 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_3 nb1 ph3 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_3 nb2 ph3 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_4 nb0 ph4 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_4 nb1 ph4 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_4 nb2 ph4 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_5 nb0 ph5 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_5 nb1 ph5 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_5 nb2 ph5 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_6 nb0 ph6 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_6 nb1 ph6 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_6 nb2 ph6 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4
Ncb0_7 nb0 ph7 nb0 vss nmos_lvt l=340n nfin=9  $ bit 0 unit x 1
Ncb1_7 nb1 ph7 nb1 vss nmos_lvt l=340n nfin=18  $ bit 1 unit x 2
Ncb2_7 nb2 ph7 nb2 vss nmos_lvt l=340n nfin=36  $ bit 2 unit x 4

* --- wire load on every internal net (ring nodes are ports: the top loads them) ---
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_t_i t_i vss {0.15f*wire}
Cw_o_i o_i vss {0.15f*wire}
Cw_d_i d_i vss {0.15f*wire}
Cw_x_i x_i vss {0.15f*wire}
Cw_t_p t_p vss {0.15f*wire}
Cw_o_p o_p vss {0.15f*wire}
Cw_d_p d_p vss {0.15f*wire}
Cw_x_p x_p vss {0.15f*wire}
Cw_vg vg vss {0.15f*wire}
Cw_vsn vsn vss {0.15f*wire}
Cw_vsp vsp vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_nb0 nb0 vss {0.15f*wire}
Cw_nb1 nb1 vss {0.15f*wire}
Cw_nb2 nb2 vss {0.15f*wire}
.ends vco
