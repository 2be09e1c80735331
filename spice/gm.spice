* gm: the loop filter's transconductor (Gm,NEG and Gm,INT from one input pair)
*
* Ports (after vdd vss):
*   inp     vprop (the filter's proportional node)
*   inn     vref (vdd/2 from bias; gates only)
*   phr     REF phase from nonovl (1 = the outputs reach their nodes)
*   hold    1 = both outputs steered to the dump whatever phr is
*   ibgm    bias current sourced in by bias (5 uA at tt) into the diode MNB
*   outneg  sinks Gm,NEG x (inp - inn) from vx, Gm,NEG = 100 uS
*   outint  sources Gm,INT x (inp - inn) into vint, Gm,INT = 6.8 uS (outint devices 1/5 in fins, resistors trimmed +4 %)
*
* Topology (design review DR5): one NMOS input pair M1/M2 with one tail and a source
* resistor in each source (RS1, RS2), so the pair's offset and its gain are common to both outputs.  The pair's
* drain currents I1 = IB + i, I2 = IB - i land on PMOS diodes MP1/MP2; a matched current
* IREM is taken off each drain by MR1/MR2 first (bias removal), so the mirrors carry only
* IRES = IB - IREM + -i and the mirror devices' own threshold offsets, which are the only
* unshared offsets, are small against the signal current 2i.  Every mirror device has a
* source resistor of about 70 mV drop (IR), so its offset current is cut by 1 + gm R.
*   outint  = +K (I1 - I2): PMOS MIP (from MP1) sources, NMOS MIN (diode B, fed from MP2) sinks
*   outneg  = -M (I1 - I2): PMOS MNP (from MP2) sources, NMOS MNN (diode A, fed from MP1) sinks
* with M = 3 and K = 1/5.  Each output device's current goes through a steering pair: to its
* output while en = phr & !hold, else to a dump node held near vdd/2 by a diode pair, so the
* mirrors never switch off and no turn-on glitch reaches vx or vint.
*
* Sizes at tt: IB = 3 uA a side (tail 6 uA), IREM = 1.8 uA, IRES = 1.2 uA, pair Gm (I1 - I2) = 34 uS.
.subckt gm vdd vss inp inn phr hold ibgm outneg outint

* ---- bias: tail and removal sources from ibgm
NMB   ibgm ibgm vss vss nmos_lvt l=40n nfin=5        $ diode for ibgm (5 uA)
NT    tl ibgm vss vss nmos_lvt l=40n nfin=6          $ one tail, 2 IB = 6 uA: its offset is common mode, not an input offset
NTR   prb ibgm vss vss nmos_lvt l=40n nfin=4         $ 4 uA into the removal diode
RPRB  vdd prbs {20k*rscale}                          $ 80 mV: the removal sources' offsets cut by 1 + gm R (about 3)
NPRB  prb prb prbs vdd pmos_lvt l=100n nfin=20       $ removal diode; l = 100n: output resistance of NR1/NR2
RR1   vdd r1s {44.4k*rscale}                         $ 80 mV: leaves NR1 0.2 V of Vsd at ss (150 mV put it in triode)
NR1   d1 prb r1s vdd pmos_lvt l=100n nfin=9          $ IREM 1.8 uA off drain d1 (offset common to both outputs)
RR2   vdd r2s {44.4k*rscale}
NR2   d2 prb r2s vdd pmos_lvt l=100n nfin=9          $ IREM 1.8 uA off drain d2

* ---- input pair, one tail, source degeneration
NM1   d1 inp s1 vss nmos_slvt l=20n nfin=8           $ slvt, 0.4 uA a fin: tail node near 0.14 V at inp = inn = vref
NM2   d2 inn s2 vss nmos_slvt l=20n nfin=8           $ matched to NM1
RS1   s1 tl {15.4k*rscale}                             $ Gm = 1/(RS1 + 1/gm1): about 34 uS (RS1 about half of 1/Gm)
RS2   s2 tl {15.4k*rscale}                            $ 46 mV of drop at IB = 3 uA

* ---- PMOS diode loads and their copies (source resistors: IR = 70 mV at IRES = 1.2 uA)
RP1   vdd p1 {58.3k*rscale}                            $ degeneration of MP1
NP1   d1 d1 p1 vdd pmos_lvt l=100n nfin=5            $ diode for I1 - IREM; l = 100n for matching and output resistance
RP2   vdd p2 {58.3k*rscale}
NP2   d2 d2 p2 vdd pmos_lvt l=100n nfin=5            $ diode for I2 - IREM
RPFA  vdd pfa {58.3k*rscale}
NPFA  fa d1 pfa vdd pmos_lvt l=100n nfin=5           $ 1:1 copy of MP1 into diode A (outneg sink)
RPFB  vdd pfb {58.3k*rscale}
NPFB  fb d2 pfb vdd pmos_lvt l=100n nfin=5           $ 1:1 copy of MP2 into diode B (outint sink)
RNA   na vss {58.3k*rscale}
NNA   fa fa na vss nmos_lvt l=100n nfin=5            $ diode A, carries I1 - IREM
RNB   nb vss {58.3k*rscale}
NNB   fb fb nb vss nmos_lvt l=100n nfin=5            $ diode B, carries I2 - IREM

* ---- outneg = -3 (I1 - I2): sources 3 (I2 - IREM), sinks 3 (I1 - IREM)
RONP  vdd onps {19.44k*rscale}
NONP  onp d2 onps vdd pmos_lvt l=100n nfin=15        $ x3 of MP2
RONN  onns vss {19.44k*rscale}
NONN  onn fa onns vss nmos_lvt l=100n nfin=15        $ x3 of diode A
* ---- outint = +1/5 (I1 - I2): sources (I1 - IREM)/5, sinks (I2 - IREM)/5
ROIP  vdd oips {274k*rscale}
NOIP  oip d1 oips vdd pmos_lvt l=100n nfin=1         $ x1/5 of MP1
ROIN  oins vss {274k*rscale}
NOIN  oin fb oins vss nmos_lvt l=100n nfin=1         $ x1/5 of diode B

* ---- steering: en = phr & !hold
NH1   holdb hold vdd vdd pmos_lvt l=20n nfin=1       $ inverter on hold
NH2   holdb hold vss vss nmos_lvt l=20n nfin=1       $ inverter on hold, minimum size
NA1   enb phr vdd vdd pmos_lvt l=20n nfin=1          $ NAND(phr, holdb) = enb
NA2   enb holdb vdd vdd pmos_lvt l=20n nfin=1        $ NAND pull-up on holdb, minimum size
NA3   enb phr na3 vss nmos_lvt l=20n nfin=1          $ NAND series pull-down on phr, minimum size
NA4   na3 holdb vss vss nmos_lvt l=20n nfin=1        $ NAND series pull-down on holdb, minimum size
NE1   en enb vdd vdd pmos_lvt l=20n nfin=1           $ en = !enb
NE2   en enb vss vss nmos_lvt l=20n nfin=1           $ en = !enb, minimum size
NSNP1 onp enb outneg vdd pmos_lvt l=20n nfin=2       $ steer outneg source: to the output
NSNP2 onp en dump vdd pmos_lvt l=20n nfin=2          $ ... or to the dump
NSNN1 onn en outneg vss nmos_lvt l=20n nfin=2        $ steer outneg sink
NSNN2 onn enb dump vss nmos_lvt l=20n nfin=2         $ ... or to the dump; matched to NSNN1
NSIP1 oip enb outint vdd pmos_lvt l=20n nfin=1       $ steer outint source (0.25 uA: minimum switch)
NSIP2 oip en dump vdd pmos_lvt l=20n nfin=1          $ ... or to the dump; matched to NSIP1
NSIN1 oin en outint vss nmos_lvt l=20n nfin=1        $ steer outint sink
NSIN2 oin enb dump vss nmos_lvt l=20n nfin=1         $ ... or to the dump; matched to NSIN1
NDP   dump dump vdd vdd pmos_lvt l=60n nfin=2        $ dump held near vdd/2 by a diode pair (about 3 uA)
NDN   dump dump vss vss nmos_lvt l=60n nfin=2        $ lower diode of the dump pair, as NDP

* ---- wire load on every internal net
Cw_s1    s1    vss {0.15f*wire}
Cw_s2    s2    vss {0.15f*wire}
Cw_tl    tl    vss {0.15f*wire}
Cw_prbs  prbs  vss {0.15f*wire}
Cw_r1s   r1s   vss {0.15f*wire}
Cw_r2s   r2s   vss {0.15f*wire}
Cw_d1    d1    vss {0.15f*wire}
Cw_d2    d2    vss {0.15f*wire}
Cw_prb   prb   vss {0.15f*wire}
Cw_p1    p1    vss {0.15f*wire}
Cw_p2    p2    vss {0.15f*wire}
Cw_pfa   pfa   vss {0.15f*wire}
Cw_pfb   pfb   vss {0.15f*wire}
Cw_fa    fa    vss {0.15f*wire}
Cw_fb    fb    vss {0.15f*wire}
Cw_na    na    vss {0.15f*wire}
Cw_nb    nb    vss {0.15f*wire}
Cw_onps  onps  vss {0.15f*wire}
Cw_onp   onp   vss {0.15f*wire}
Cw_onns  onns  vss {0.15f*wire}
Cw_onn   onn   vss {0.15f*wire}
Cw_oips  oips  vss {0.15f*wire}
Cw_oip   oip   vss {0.15f*wire}
Cw_oins  oins  vss {0.15f*wire}
Cw_oin   oin   vss {0.15f*wire}
Cw_holdb holdb vss {0.15f*wire}
Cw_enb   enb   vss {0.15f*wire}
Cw_en    en    vss {0.15f*wire}
Cw_na3   na3   vss {0.15f*wire}
Cw_dump  dump  vss {0.15f*wire}
.ends gm
