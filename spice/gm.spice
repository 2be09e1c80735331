* gm: the loop filter's transconductor (Gm,NEG and Gm,INT from one input pair), with each
* output's offset cancelled by correlated double sampling
*
* Ports (after vdd vss):
*   inp     vprop (the filter's proportional node)
*   inn     vref (vdd/2 from bias; gates only)
*   phr     REF phase from nonovl (1 = the outputs reach vx and vint)
*   phs     SW phase from nonovl (1 = each output's null sampled, the input pair's gates tied)
*   hold    1 = both outputs shut whatever phr is; the offset loops keep sampling
*   ibgm    bias current sourced in by bias (5 uA at tt) into the diode NMB
*   outneg  sinks Gm,NEG x (inp - inn) from vx: Gm,NEG = 3 Gm_pair, about 100 uS at tt
*   outint  sources Gm,INT x (inp - inn) into vint: Gm,INT = (3/14) Gm_pair, about 6.8 uS at tt
*
* Signal path (design review DR5): one NMOS input pair NM1/NM2 with one tail and a source
* resistor in each source, Gm_pair = 1/(RS + 1/gm1) (about 35 uS; 1/gm1 tracks bias's RB, so
* Gm goes as 1/R). Drain currents I1 = IB + i, I2 = IB - i on PMOS diodes after a matched
* removal IREM from each drain, so the diodes carry IRES = IB - IREM +- i (IRES = 2 uA: linear
* to +-50 mV within 5 % at every corner, class A to about +-75 mV at ff).
*   outneg: sources 3 (I2 - IREM) (NONP), sinks 3 (I1 - IREM) (NONN via diode A). Every
*   mirror device of this path (NP1, NP2, NPFA, NPFB, NONP, NNA, NONN) is self-cascoded: a
*   slvt device of the same fins on its drain, gate on the same node, so the lvt device sits
*   at Vds = Vgs(lvt) - Vgs(slvt), about 0.1 V, in the diodes and the copies alike (their ratios
*   hold) while on sees only the slvt drains: outneg's output conductance, which took about 3 %
*   of each pump pulse's charge from vx over the rest of the REF phase, and its capacitance are
*   cut (second review of the plan, case 4). The diodes' gate nodes d1, d2, fa sit where they
*   sat before (the slvt device is above the lvt one), so the pair's headroom is unchanged.
*   outint: sinks (3/7) (I2 - IREM) (NOIN via diode B), sources a constant (3/7) IRES (NIC).
* outint's signal is all in its NMOS sink, so no signal-carrying device sits between vdd and
* vint: near vint = 0.55 V with vdd = 0.665 V only the constant source NIC is squeezed, and the
* offset loop trims it at the vint it runs at (design review L9).
*
* Offset (correlated double sampling, the charge-based discrete-time loop filter
* dissertation, Section 2.5): in the SW phase and in hold (smp = phs | hold) NM2's gate is on
* inp, so each output carries only its null current; each output node (on, oi) is joined
* to a hold capacitor (c4n, c4i) that an auxiliary transconductor compares with a twin
* capacitor (c4nr, c4ir) sampled at the same instants from the node's working level (vref for
* outneg, vint itself for outint). The loop settles each node at its working level with zero
* net current; in the REF phase the capacitors hold the correction. The twin switches and
* capacitors match the main ones, so the switch charge and leakage common to both cancel in
* the auxiliary pair.
*   outneg's loop: NMOS pair NAN1/NAN2 through two mirrors into diode A (fa), so the loop
*   trims NONN and none of its own devices sits on on (their drains added output conductance
*   and capacitance there).
*   outint's loop: an NMOS and a PMOS OTA (vint = 0.15..0.55 V) into NIC's diode pi, so the
*   loop trims NIC and none of its own devices sits on oi.
* Left over: the null current over the loop gain, the main and twin switches' charge
* difference, and the charge that oi's and on's capacitance moves when the auxiliary stage's
* own offset puts the node off its working level during sampling (design review L8).
*
* Windows: en = phr & !hold joins on to outneg and oi to outint (REF phase only, shut by hold,
* design review DR2, DR5); sel = phr, with en's delay but not shut by hold, puts inn on NM2's
* gate in the REF phase; outside it NM2's gate is on inp, so the output nodes, floating between
* the windows, carry no signal charge whatever the gaps between the phases. smp = phs | hold
* closes the sampling switches (in a hold that comes with the REF phase open, NM2's gate stays
* on inn and the loops null the signal with the offset: the windows are shut, and the search
* that follows samples again in its SW phases with vprop preset to vref). NM1's gate stays on inp: a gate
* switched from inn onto vprop at each window's start took its charge from C2 alone and cut
* vprop by about 2 % of its value each cycle (second review, case 4); NM2's gate joins vprop
* outside the window, while C2 is shared with C1 for most of that time. The null is then
* sampled with both gates at vprop instead of vref: the pair's common-mode response moves the
* windowed Gm,INT by a few per cent (measured by the benches, a gain, not an offset).
*
* Sizes at tt: IB = 3 uA a side (tail 6 uA), IREM = 1 uA, IRES = 2 uA; outneg's loop corrects
* up to about +-6 uA at on (+-2 uA into diode A), outint's sets NIC anywhere from 0 to about 6 uA.
.subckt gm vdd vss inp inn phr phs hold ibgm outneg outint

* ---- window logic
NH1   holdb hold vdd vdd pmos_lvt l=20n nfin=1       $ inverter on hold, minimum size (a static level)
NH2   holdb hold vss vss nmos_lvt l=20n nfin=1       $ inverter on hold, minimum size
NA1   enb phr vdd vdd pmos_lvt l=20n nfin=1          $ NAND(phr, holdb) = enb, minimum size
NA2   enb holdb vdd vdd pmos_lvt l=20n nfin=1        $ NAND pull-up on holdb, minimum size
NA3   enb phr na3 vss nmos_lvt l=20n nfin=2          $ NAND series pull-down on phr: 2 fins, as fast as the pull-ups
NA4   na3 holdb vss vss nmos_lvt l=20n nfin=2        $ NAND series pull-down on holdb, as NA3
NE1   en enb vdd vdd pmos_lvt l=20n nfin=2           $ en = !enb; 2 fins drive the window switches' gates
NE2   en enb vss vss nmos_lvt l=20n nfin=2           $ en = !enb, as NE1
NO1   so1 phs vdd vdd pmos_lvt l=20n nfin=2          $ NOR(phs, hold) = smpb: series pull-up, 2 fins
NO2   smpb hold so1 vdd pmos_lvt l=20n nfin=2        $ NOR series pull-up on hold, as NO1
NO3   smpb phs vss vss nmos_lvt l=20n nfin=1         $ NOR pull-down on phs, minimum size
NO4   smpb hold vss vss nmos_lvt l=20n nfin=1        $ NOR pull-down on hold, minimum size
NO5   smp smpb vdd vdd pmos_lvt l=20n nfin=2         $ smp = !smpb; 2 fins drive the sampling switches
NO6   smp smpb vss vss nmos_lvt l=20n nfin=2         $ smp = !smpb, as NO5

* ---- NM2's gate select, sel = phr through a NAND and an inverter sized as enb's and en's (the
*      NAND's second input tied high), so sel switches with en in every cycle; hold does not
*      reach it. hold shuts the windows (en) and leaves NM2's gate where phr put it: when lor's
*      hold comes with the reference stuck high (REF phase open), NM2's gate stays on inn, so
*      nothing switches at vprop (C2 alone, SW1 open: design review R3-5). Gated by en, as
*      before, the gate joined inp at that moment and its switch charge and the pair's coupling
*      moved vprop by -0.46 / -0.36 / -0.69 mV at tt / ss / ff with no share after it (blocks,
*      hold_vprop_lor_mv_high, commit 411576c). In seq's hold states preset ties vprop to vref,
*      so NM2's gate moving with phr there moves nothing.
NSL1  selb phr vdd vdd pmos_lvt l=20n nfin=1         $ NAND(phr, 1) = selb, as NA1
NSL2  selb vdd vdd vdd pmos_lvt l=20n nfin=1         $ the NAND's second pull-up, gate tied high (off): selb loaded as enb
NSL3  selb phr nsl3 vss nmos_lvt l=20n nfin=2        $ as NA3
NSL4  nsl3 vdd vss vss nmos_lvt l=20n nfin=2         $ as NA4, gate tied high (on)
NSL5  sel selb vdd vdd pmos_lvt l=20n nfin=2         $ sel = !selb, as NE1
NSL6  sel selb vss vss nmos_lvt l=20n nfin=2         $ sel = !selb, as NE2

* ---- input: NM2 sees inn in the REF phase (sel), inp otherwise: between the windows the
*      floating output nodes then carry no signal, however long the gap between the SW phase's
*      end and the REF phase's start; NM1's gate is always on inp
NGP1  g2 sel inn vss nmos_lvt l=20n nfin=1           $ inn to NM2's gate in the REF phase; minimum: it only charges a gate
NGP2  g2 selb inn vdd pmos_lvt l=20n nfin=1          $ PMOS half of the same gate, cancels half the switch charge
NGN1  g2 selb inp vss nmos_lvt l=20n nfin=1          $ inp to NM2's gate otherwise (the null), as NGP1
NGN2  g2 sel inp vdd pmos_lvt l=20n nfin=1           $ PMOS half, as NGP2

* ---- bias: tail and removal sources from ibgm (5 uA)
NMB   ibgm ibgm vss vss nmos_lvt l=100n nfin=5       $ diode for ibgm, 1 uA a fin; no resistor, as the tail NT that it feeds
NT    tl ibgm vss vss nmos_lvt l=200n nfin=12        $ one tail, 2 IB = 6 uA; l = 200n: I1 + I2 holds as tl moves (outint takes I2 alone); its offset is common mode
NTR   prb ibgm vss vss nmos_lvt l=100n nfin=2        $ 2 uA into the removal diode
RPRB  vdd prbs {30k*rscale}                          $ 60 mV: the removal sources' offsets cut by 1 + gm R, and 0.1 V of Vsd left at x = -50 mV, ss
NPRB  prb prb prbs vdd pmos_lvt l=100n nfin=10       $ removal diode, 0.2 uA a fin
RR1   vdd r1s {60k*rscale}                           $ as RPRB
NR1   d1 prb r1s vdd pmos_lvt l=100n nfin=5          $ IREM = 1 uA off drain d1, so 2 uA of IRES: class-A range +-75 mV at ff
RR2   vdd r2s {60k*rscale}                           $ as RPRB
NR2   d2 prb r2s vdd pmos_lvt l=100n nfin=5          $ IREM = 1 uA off drain d2

* ---- input pair, one tail, source degeneration
NM1   d1 inp s1 vss nmos_slvt l=20n nfin=16          $ slvt, 0.2 uA a fin: low Vgs keeps the tail NT saturated (tl near 0.17 V at ss)
NM2   d2 g2 s2 vss nmos_slvt l=20n nfin=16           $ matched to NM1
NMD   d2 inp d2 vss nmos_slvt l=20n nfin=8           $ neutraliser: as g2 steps, NM1's gate coupling to d1 and s1 moved vprop by -0.8 % of VP; d2 moves the other way (half NM1's fins)
RS1   s1 tl {16.3k*rscale}                           $ Gm_pair = 1/(RS1 + 1/gm1), about 35 uS (Gm,NEG 97 uS per REF window at tt; k1 >= -0.3 at ff)
RS2   s2 tl {16.3k*rscale}                           $ 49 mV of drop at IB = 3 uA

* ---- PMOS diode loads and their copies (IR = 50 mV at IRES = 2 uA)
RP1   vdd p1 {25k*rscale}                            $ 50 mV: mirror offsets cut by 1 + gm R; d1 stays 0.1 V above s1 at x = +50 mV, ss
NP1   xp1 d1 p1 vdd pmos_lvt l=100n nfin=8           $ diode for I1 - IREM, 0.25 uA a fin (low Vsg, for NM1's Vds); l = 100n for output resistance
NCP1  d1 d1 xp1 vdd pmos_slvt l=40n nfin=8           $ its self-cascode: NP1 at Vsd = Vsg(lvt) - Vsg(slvt), 0.1 to 0.13 V over corners, as every copy
RP2   vdd p2 {25k*rscale}                            $ as RP1
NP2   xp2 d2 p2 vdd pmos_lvt l=100n nfin=8           $ diode for I2 - IREM
NCP2  d2 d2 xp2 vdd pmos_slvt l=40n nfin=8           $ self-cascode of NP2, as NCP1
RPFA  vdd pfa {25k*rscale}                           $ as RP1
NPFA  xpa d1 pfa vdd pmos_lvt l=100n nfin=8          $ 1:1 copy of NP1 into diode A (outneg sink)
NCPA  fa d1 xpa vdd pmos_slvt l=40n nfin=8           $ self-cascode of NPFA: its Vsd that of NP1
RPFB  vdd pfb {25k*rscale}                           $ as RP1
NPFB  xpb d2 pfb vdd pmos_lvt l=100n nfin=8          $ 1:1 copy of NP2 into diode B (outint sink)
NCPB  fb d2 xpb vdd pmos_slvt l=40n nfin=8           $ self-cascode of NPFB: its Vsd that of NP2
RNA   na vss {15k*rscale}                            $ 30 mV only (offsets are sampled out): NCN stays saturated down to vx near vref - 0.1 V at tt
NNA   xa fa na vss nmos_lvt l=100n nfin=4            $ diode A, carries I1 - IREM (4 fins: bias's half-scale replicas take 2)
NCNA  fa fa xa vss nmos_slvt l=40n nfin=4            $ self-cascode of NNA: NNA at Vds = Vgs(lvt) - Vgs(slvt), about 0.1 V, as NONN
RNB   nb vss {20k*rscale}                            $ 40 mV only: NOIN keeps 0.1 V of Vds at vint = 0.15 V
NNB   fb fb nb vss nmos_lvt l=100n nfin=7            $ diode B, carries I2 - IREM

* ---- outneg = -3 (I1 - I2): sources 3 (I2 - IREM), sinks 3 (I1 - IREM)
RONP  vdd onps {8.333k*rscale}                       $ RP2 / 3
NONP  xp d2 onps vdd pmos_lvt l=100n nfin=24         $ x3 copy of NP2
NCP   on d2 xp vdd pmos_slvt l=40n nfin=24           $ its self-cascode: on sees this drain only (saturated to vx near vref + 0.1 V at tt)
RONN  onns vss {5k*rscale}                           $ RNA / 3
NONN  xn fa onns vss nmos_lvt l=100n nfin=12         $ x3 copy of diode A
NCN   on fa xn vss nmos_slvt l=40n nfin=12           $ its self-cascode, as NCP

* ---- outint = +(3/14) (I1 - I2): sources (3/7) IRES (constant), sinks (3/7) (I2 - IREM)
ROIN  oins vss {46.67k*rscale}                       $ RNB x 7/3
NOIN  oi fb oins vss nmos_lvt l=100n nfin=3          $ 3/7 x copy of diode B: all of outint's signal
NNI   pi ibgm vss vss nmos_lvt l=100n nfin=1         $ 1 uA into the PMOS diode NPI (the offset loop adds to or takes from it)
RPI   vdd pis {30k*rscale}                           $ 30 mV only: NIC keeps 80 mV of Vsd at vint = 0.55 V, vdd = 0.665 V
NPI   pi pi pis vdd pmos_lvt l=100n nfin=7           $ PMOS diode of the constant source, 1/7 uA a fin
RIC   vdd ics {35k*rscale}                           $ RPI x 7/6
NIC   oi pi ics vdd pmos_lvt l=100n nfin=6           $ 0.86 uA = (3/7) IRES into oi, trimmed by outint's offset loop through pi

* ---- outneg's offset loop: NMOS pair (c4n against inn) into diode A, so NONN (x3) carries the
*      correction and on sees none of the loop's devices
NANT  ant ibgm vss vss nmos_lvt l=100n nfin=3        $ tail 3 uA: up to +-2 uA into fa, about +-6 uA at on; loop gain as the old +-8 uA pair on on
NAN1  an1 c4n ant vss nmos_slvt l=100n nfin=6        $ its current rises with c4n; slvt leaves the tail 0.15 V
NAN2  an2 c4nr ant vss nmos_slvt l=100n nfin=6       $ reference side (inn, sampled by the twin switch), matched to NAN1
NANP  an1 an1 vdd vdd pmos_lvt l=100n nfin=3         $ diode for NAN1's current
NANQ  fa an1 vdd vdd pmos_lvt l=100n nfin=3          $ sources NAN1's current into fa: NONN sinks more from on as c4n rises
NANR  an2 an2 vdd vdd pmos_lvt l=100n nfin=3         $ diode for NAN2's current
NANS  an3 an2 vdd vdd pmos_lvt l=100n nfin=3         $ copies NAN2's current into NANU
NANU  an3 an3 vss vss nmos_lvt l=100n nfin=3         $ NMOS diode for NAN2's current
NANV  fa an3 vss vss nmos_lvt l=100n nfin=3          $ sinks NAN2's current from fa
NSN1  on smp c4n vss nmos_lvt l=20n nfin=2           $ sampling switch on -> c4n (SW phase)
NSN2  on smpb c4n vdd pmos_lvt l=20n nfin=2          $ PMOS half of the sampling switch
C4N   c4n vss {30f*cscale}                           $ holds the correction; small with 2-fin switches, so each SW phase settles it
NSNR1 inn smp c4nr vss nmos_lvt l=20n nfin=2         $ twin of NSN1 on the reference side: its switch charge and
NSNR2 inn smpb c4nr vdd pmos_lvt l=20n nfin=2        $ leakage match NSN1/NSN2's, so they cancel in the pair NAN1/NAN2
C4NR  c4nr vss {30f*cscale}                          $ twin of C4N
NWN1  on en outneg vss nmos_lvt l=20n nfin=1         $ window switch to vx, minimum: the cascodes hold the current whatever its drop; least capacitance on vx
NWN2  on enb outneg vdd pmos_lvt l=20n nfin=1        $ PMOS half of the window switch

* ---- outint's offset loop: c4i against c4ir (both on vint's level) through two OTAs into pi,
*      so the loop trims NIC and none of its devices sits on oi; the NMOS half works for vint
*      above about 0.3 V, the PMOS half below about 0.4 V
NBNT  bnt ibgm vss vss nmos_lvt l=100n nfin=3        $ NMOS pair tail 3 uA
NBN1  bn1 c4i bnt vss nmos_slvt l=100n nfin=6        $ its current rises with c4i
NBN2  bn2 c4ir bnt vss nmos_slvt l=100n nfin=6       $ reference side (vint, sampled by the twin switch), matched to NBN1
NBNP  bn1 bn1 vdd vdd pmos_slvt l=100n nfin=3        $ diode for NBN1; slvt keeps bn1 high, so NBN1 has Vds at vint = 0.55 V
NBNQ  pi bn1 vdd vdd pmos_slvt l=100n nfin=3         $ sources NBN1's current into pi
NBNR  bn2 bn2 vdd vdd pmos_slvt l=100n nfin=3        $ diode for NBN2, as NBNP
NBNS  bn3 bn2 vdd vdd pmos_slvt l=100n nfin=3        $ copies NBN2's current into NBNU
NBNU  bn3 bn3 vss vss nmos_lvt l=100n nfin=3         $ NMOS diode for NBN2's current
NBNV  pi bn3 vss vss nmos_lvt l=100n nfin=3          $ sinks NBN2's current from pi
NBD   bpd ibgm vss vss nmos_lvt l=100n nfin=3        $ 3 uA into the PMOS tail diode
NBPD  bpd bpd vdd vdd pmos_lvt l=100n nfin=3         $ PMOS tail diode
NBPT  bpt bpd vdd vdd pmos_lvt l=100n nfin=3         $ PMOS pair tail 3 uA
NBP1  bp1 c4i bpt vdd pmos_slvt l=100n nfin=6        $ its current falls with c4i
NBP2  bp2 c4ir bpt vdd pmos_slvt l=100n nfin=6       $ reference side, matched to NBP1
NBPN  bp1 bp1 vss vss nmos_slvt l=100n nfin=3        $ diode for NBP1; slvt keeps bp1 low, so NBP1 has Vsd at vint = 0.15 V
NBPQ  pi bp1 vss vss nmos_slvt l=100n nfin=3         $ sinks NBP1's current from pi
NBPR  bp2 bp2 vss vss nmos_slvt l=100n nfin=3        $ diode for NBP2, as NBPN
NBPS  bp3 bp2 vss vss nmos_slvt l=100n nfin=3        $ copies NBP2's current into NBPU
NBPU  bp3 bp3 vdd vdd pmos_lvt l=100n nfin=3         $ PMOS diode for NBP2's current
NBPV  pi bp3 vdd vdd pmos_lvt l=100n nfin=3          $ sources NBP2's current into pi
NSI1  oi smp c4i vss nmos_lvt l=20n nfin=1           $ sampling switch oi -> c4i (SW phase)
NSI2  oi smpb c4i vdd pmos_lvt l=20n nfin=1          $ PMOS half of the sampling switch
C4I   c4i vss {30f*cscale}                           $ holds the correction; with 1-fin switches the loop settles in about 1.5 ns
NSIR1 outint smp c4ir vss nmos_lvt l=20n nfin=1      $ twin of NSI1 on the reference side (vint), as NSNR1
NSIR2 outint smpb c4ir vdd pmos_lvt l=20n nfin=1     $ twin of NSI2, as NSNR2
C4IR  c4ir vss {30f*cscale}                          $ twin of C4I
NWI1  oi en outint vss nmos_lvt l=20n nfin=1         $ window switch to vint (1 uA at most)
NWI2  oi enb outint vdd pmos_lvt l=20n nfin=1        $ PMOS half of the window switch

* ---- wire load on every internal net
Cw_holdb holdb vss {0.15f*wire}
Cw_enb   enb   vss {0.15f*wire}
Cw_en    en    vss {0.15f*wire}
Cw_selb  selb  vss {0.15f*wire}
Cw_sel   sel   vss {0.15f*wire}
Cw_nsl3  nsl3  vss {0.15f*wire}
Cw_na3   na3   vss {0.15f*wire}
Cw_so1   so1   vss {0.15f*wire}
Cw_smpb  smpb  vss {0.15f*wire}
Cw_smp   smp   vss {0.15f*wire}
Cw_g2    g2    vss {0.15f*wire}
Cw_tl    tl    vss {0.15f*wire}
Cw_prb   prb   vss {0.15f*wire}
Cw_prbs  prbs  vss {0.15f*wire}
Cw_r1s   r1s   vss {0.15f*wire}
Cw_r2s   r2s   vss {0.15f*wire}
Cw_d1    d1    vss {0.15f*wire}
Cw_d2    d2    vss {0.15f*wire}
Cw_xp1   xp1   vss {0.15f*wire}
Cw_xp2   xp2   vss {0.15f*wire}
Cw_xpa   xpa   vss {0.15f*wire}
Cw_xpb   xpb   vss {0.15f*wire}
Cw_xa    xa    vss {0.15f*wire}
Cw_xp    xp    vss {0.15f*wire}
Cw_xn    xn    vss {0.15f*wire}
Cw_s1    s1    vss {0.15f*wire}
Cw_s2    s2    vss {0.15f*wire}
Cw_p1    p1    vss {0.15f*wire}
Cw_p2    p2    vss {0.15f*wire}
Cw_pfa   pfa   vss {0.15f*wire}
Cw_pfb   pfb   vss {0.15f*wire}
Cw_fa    fa    vss {0.15f*wire}
Cw_fb    fb    vss {0.15f*wire}
Cw_na    na    vss {0.15f*wire}
Cw_nb    nb    vss {0.15f*wire}
Cw_onps  onps  vss {0.15f*wire}
Cw_onns  onns  vss {0.15f*wire}
Cw_on    on    vss {0.15f*wire}
Cw_oins  oins  vss {0.15f*wire}
Cw_pi    pi    vss {0.15f*wire}
Cw_pis   pis   vss {0.15f*wire}
Cw_ics   ics   vss {0.15f*wire}
Cw_oi    oi    vss {0.15f*wire}
Cw_ant   ant   vss {0.15f*wire}
Cw_an1   an1   vss {0.15f*wire}
Cw_an2   an2   vss {0.15f*wire}
Cw_an3   an3   vss {0.15f*wire}
Cw_c4n   c4n   vss {0.15f*wire}
Cw_c4nr  c4nr  vss {0.15f*wire}
Cw_bnt   bnt   vss {0.15f*wire}
Cw_bpt   bpt   vss {0.15f*wire}
Cw_bn1   bn1   vss {0.15f*wire}
Cw_bn2   bn2   vss {0.15f*wire}
Cw_bn3   bn3   vss {0.15f*wire}
Cw_bpd   bpd   vss {0.15f*wire}
Cw_bp1   bp1   vss {0.15f*wire}
Cw_bp2   bp2   vss {0.15f*wire}
Cw_bp3   bp3   vss {0.15f*wire}
Cw_c4i   c4i   vss {0.15f*wire}
Cw_c4ir  c4ir  vss {0.15f*wire}
.ends gm
