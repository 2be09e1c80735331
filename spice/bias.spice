* bias: constant-gm beta multiplier, reference ladder and the pump's unit current
*
* Ports (after vdd vss):
*   pd     1 = power down (core, ladder, replica and outputs off)
*   vref   vdd/2 through an RC filter (gates only: gm inn, cp buffer, dtlf preset switches)
*   vlo    vdd/2 - 0.1 V at 0.7 V (ladder ratio 5/14 of vdd)
*   vmid   vdd/2 (ladder)
*   vhi    vdd/2 + 0.1 V at 0.7 V (ladder ratio 9/14 of vdd)
*   ibgm   5 uA at tt, sourced into gm's diode NMOS (gm's tail current IB)
*   ibcp   the pump's unit current I0, sourced into cp's diode NMOS:
*          ibcp = 0.5 x Gm,NEG x (vhi - vlo) by design (design review DR4; bench/blk_gm.py
*          gm_rep_ratio, at the corners and the supply ends)
*
* Topology: a beta multiplier with slvt NMOS (NB1 : NB2 = 1 : 4, RB at NB2's source) sets
* gm(NB1) = const / RB, so gm's input pair (slvt, weak inversion) and its source resistors
* scale together and Gm goes as 1/R. Its PMOS mirror and the copies of its current are
* source-degenerated (100 mV), so their offsets move ibgm and ibcp less. Start-up: NS1 copies
* the core current into node st, pulled down by RST; while the core is off st stays low and
* NST injects current into the NMOS diode.
* The ladder (vref = vmid = vdd/2, vlo and vhi = vmid -+ (vhi - vlo)/2) also gives vp8 and vm8
* = vmid -+ (vhi - vlo)/8 for the replica.
* The replica (design review DR4) is four half-scale copies of gm's outneg path (its input
* pair with one tail and source resistors, the bias removal, the PMOS diodes and the x3 output
* mirrors; half the fins and twice the resistors, so the same current densities and drops),
* each driven by vm8 - vp8 = -(vhi - vlo)/4 around vmid, where gm works at lock. Their outneg
* currents add on node ro, which the cascode NCA passes to ibcp while holding ro near gm's vx
* level, whatever cp's diode voltage: ibcp = 4 x (Gm,NEG / 2) x (vhi - vlo)/4, so
* Icp(0) x 2 / Gm,NEG = vhi - vlo at the unit code, whatever the supply, the resistors and
* the mobility (gm's chord at 50 mV, which the replica copies, was within 2 % of its slope at
* tt, ss and ff in a design run of the bench's quasi-static I-V).
.subckt bias vdd vss pd vref vlo vmid vhi ibgm ibcp

* ---- power-down logic
NPD1  pdb pd vdd vdd pmos_lvt l=20n nfin=1           $ inverter: pdb
NPD2  pdb pd vss vss nmos_lvt l=20n nfin=1           $ inverter: pdb, minimum size (a static level)

* ---- beta multiplier core, 5 uA a branch at tt
NB1   ng ng vss vss nmos_slvt l=20n nfin=13          $ slvt like gm's pair, in weak inversion: gm's 1/gm1 tracks RB
NB2   pg ng rbs vss nmos_slvt l=20n nfin=52          $ K = 4: I = n UT ln(4) / RB in weak inversion
RB    rbs vss {8.75k*rscale}                         $ sets 5 uA at tt
RBP1  vdd bp1s {20k*rscale}                          $ 100 mV: the core mirror's offset (the core and ibgm current) cut by 1 + gm R
NBP1  ng pg bp1s vdd pmos_lvt l=40n nfin=4          $ PMOS mirror 1:1; l = 40n for output resistance
RBP2  vdd bp2s {20k*rscale}                          $ as RBP1
NBP2  pg pg bp2s vdd pmos_lvt l=40n nfin=4          $ diode side of the PMOS mirror
* start-up and power-down
RS1   vdd s1s {20k*rscale}                           $ as RBP1
NS1   st pg s1s vdd pmos_lvt l=40n nfin=4            $ copy of the core current (5 uA) into st
RST   st stn {200k*rscale}                           $ pull-down: 1 uA at most, lost against 5 uA when running
NS2   stn pdb vss vss nmos_lvt l=20n nfin=1          $ opens the pull-down in power-down
NS3   st pdb vdd vdd pmos_lvt l=20n nfin=1           $ holds st high in power-down (start-up off)
NST   ng st vdd vdd pmos_lvt l=20n nfin=1            $ start-up injector: on while st is low
NS4   pg pdb vdd vdd pmos_lvt l=20n nfin=1           $ power-down: PMOS gates to vdd
NS5   ng pd vss vss nmos_lvt l=20n nfin=1            $ power-down: NMOS gates to vss

* ---- ibgm: 5 uA to gm
RO1   vdd o1s {20k*rscale}                           $ as RBP1
NO1   ibgm pg o1s vdd pmos_lvt l=40n nfin=4          $ 1:1 copy of the core current

* ---- reference ladder: 25k 5k 5k 2.5k 2.5k 2.5k 2.5k 5k 25k (70k, 10 uA at tt)
NLP   lt pd vdd vdd pmos_lvt l=20n nfin=12           $ ladder top switch (wide: about 5 mV drop)
RL1   lt vhi {25k*rscale}                            $ vhi = vdd/2 + 0.1 V at 0.7 V (ratio 9/14)
RL2   vhi vqh {5k*rscale}                            $ vqh = vmid + (vhi - vlo)/4
RL3A  vqh vp8 {2.5k*rscale}                          $ vp8 = vmid + (vhi - vlo)/8, the replica's low tap's twin
RL3B  vp8 vmid {2.5k*rscale}                         $ second half of the old 5k step
RL4A  vmid vm8 {2.5k*rscale}                         $ vm8 = vmid - (vhi - vlo)/8
RL4B  vm8 vql {2.5k*rscale}                          $ second half of the old 5k step
RL5   vql vlo {5k*rscale}                            $ vlo = vdd/2 - 0.1 V at 0.7 V (ratio 5/14)
RL6   vlo lb {25k*rscale}                            $ bottom leg, as RL1
NLN   lb pdb vss vss nmos_lvt l=20n nfin=10          $ ladder bottom switch, about the drop of NLP
RF    vmid vref {20k*rscale}                         $ vref filter: isolates vmid from preset and switch kicks
CF    vref vss {1p*cscale}                           $ vref decoupling: C1 (227 fF) shared onto it moves vref < 20 %, back in 40 ns

* ---- replica of gm's outneg path (design review DR4): four half-scale copies of gm's input
*      pair, bias removal, PMOS diodes and x3 output mirrors (half the fins, twice the
*      resistors, so the same current densities and drops: half of gm's Gm,NEG), each driven
*      by vm8 - vp8 = -(vhi - vlo)/4 around vmid (gm's working point), their outneg currents
*      summed: ibcp = 4 x (Gm,NEG / 2) x (vhi - vlo)/4 = 0.5 Gm,NEG (vhi - vlo). Compression
*      at 50 mV (within 2 % at every corner), the mirrors' drain-voltage errors and the tail's
*      output resistance follow gm's; four copies average their own mismatch.
RO2   vdd o2s {20k*rscale}                           $ as RBP1
NO2   rt pg o2s vdd pmos_lvt l=40n nfin=4            $ 5 uA into the replicas' tail diode, as ibgm into gm
NRT   rt rt vss vss nmos_lvt l=100n nfin=5           $ as gm's NMB
NCA   ibcp vss ro vdd pmos_lvt l=100n nfin=10        $ passes the replicas' sum to ibcp and holds ro near 0.34 V,
*                                                      gm's vx level at every corner (lvt at 1 uA a fin: Vsg 0.34 to 0.35 V)
NTa   tla rt vss vss nmos_lvt l=200n nfin=6         $ tail 3 uA, half of gm's NT
NTRa  prba rt vss vss nmos_lvt l=100n nfin=1        $ 1 uA into the removal diode, half of gm's NTR
RPRBa vdd prbsa {60k*rscale}                      $ twice gm's RPRB (60 mV)
NPRBa prba prba prbsa vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1a  vdd r1sa {120k*rscale}                      $ twice gm's RR1
NR1a  d1a prba r1sa vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d1
RR2a  vdd r2sa {120k*rscale}                      $ twice gm's RR2
NR2a  d2a prba r2sa vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d2
NM1a  d1a vm8 s1a vss nmos_slvt l=20n nfin=8      $ half of gm's NM1 (inp), on the low tap
NM2a  d2a vp8 s2a vss nmos_slvt l=20n nfin=8      $ half of gm's NM2 (inn), on the high tap
RS1a  s1a tla {32.6k*rscale}                    $ twice gm's RS1
RS2a  s2a tla {32.6k*rscale}                    $ twice gm's RS2
RP1a  vdd p1a {50k*rscale}                        $ twice gm's RP1
NP1a  d1a d1a p1a vdd pmos_lvt l=100n nfin=4    $ half of gm's NP1
RP2a  vdd p2a {50k*rscale}                        $ twice gm's RP2
NP2a  d2a d2a p2a vdd pmos_lvt l=100n nfin=4    $ half of gm's NP2
RPFa  vdd pfa {50k*rscale}                        $ twice gm's RPFA
NPFa  faa d1a pfa vdd pmos_lvt l=100n nfin=4    $ half of gm's NPFA
RNAa  naa vss {70k*rscale}                        $ twice gm's RNA
NNAa  faa faa naa vss nmos_lvt l=100n nfin=2    $ half of gm's diode A
RONPa vdd onpsa {16.67k*rscale}                   $ twice gm's RONP
NONPa ro d2a onpsa vdd pmos_lvt l=100n nfin=12    $ sources 3 (I2 - IREM) / 2, half of gm's NONP
RONNa onnsa vss {23.33k*rscale}                   $ twice gm's RONN
NONNa ro faa onnsa vss nmos_lvt l=100n nfin=6     $ sinks 3 (I1 - IREM) / 2, half of gm's NONN
NTb   tlb rt vss vss nmos_lvt l=200n nfin=6         $ tail 3 uA, half of gm's NT
NTRb  prbb rt vss vss nmos_lvt l=100n nfin=1        $ 1 uA into the removal diode, half of gm's NTR
RPRBb vdd prbsb {60k*rscale}                      $ twice gm's RPRB (60 mV)
NPRBb prbb prbb prbsb vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1b  vdd r1sb {120k*rscale}                      $ twice gm's RR1
NR1b  d1b prbb r1sb vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d1
RR2b  vdd r2sb {120k*rscale}                      $ twice gm's RR2
NR2b  d2b prbb r2sb vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d2
NM1b  d1b vm8 s1b vss nmos_slvt l=20n nfin=8      $ half of gm's NM1 (inp), on the low tap
NM2b  d2b vp8 s2b vss nmos_slvt l=20n nfin=8      $ half of gm's NM2 (inn), on the high tap
RS1b  s1b tlb {32.6k*rscale}                    $ twice gm's RS1
RS2b  s2b tlb {32.6k*rscale}                    $ twice gm's RS2
RP1b  vdd p1b {50k*rscale}                        $ twice gm's RP1
NP1b  d1b d1b p1b vdd pmos_lvt l=100n nfin=4    $ half of gm's NP1
RP2b  vdd p2b {50k*rscale}                        $ twice gm's RP2
NP2b  d2b d2b p2b vdd pmos_lvt l=100n nfin=4    $ half of gm's NP2
RPFb  vdd pfb {50k*rscale}                        $ twice gm's RPFA
NPFb  fab d1b pfb vdd pmos_lvt l=100n nfin=4    $ half of gm's NPFA
RNAb  nab vss {70k*rscale}                        $ twice gm's RNA
NNAb  fab fab nab vss nmos_lvt l=100n nfin=2    $ half of gm's diode A
RONPb vdd onpsb {16.67k*rscale}                   $ twice gm's RONP
NONPb ro d2b onpsb vdd pmos_lvt l=100n nfin=12    $ sources 3 (I2 - IREM) / 2, half of gm's NONP
RONNb onnsb vss {23.33k*rscale}                   $ twice gm's RONN
NONNb ro fab onnsb vss nmos_lvt l=100n nfin=6     $ sinks 3 (I1 - IREM) / 2, half of gm's NONN
NTc   tlc rt vss vss nmos_lvt l=200n nfin=6         $ tail 3 uA, half of gm's NT
NTRc  prbc rt vss vss nmos_lvt l=100n nfin=1        $ 1 uA into the removal diode, half of gm's NTR
RPRBc vdd prbsc {60k*rscale}                      $ twice gm's RPRB (60 mV)
NPRBc prbc prbc prbsc vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1c  vdd r1sc {120k*rscale}                      $ twice gm's RR1
NR1c  d1c prbc r1sc vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d1
RR2c  vdd r2sc {120k*rscale}                      $ twice gm's RR2
NR2c  d2c prbc r2sc vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d2
NM1c  d1c vm8 s1c vss nmos_slvt l=20n nfin=8      $ half of gm's NM1 (inp), on the low tap
NM2c  d2c vp8 s2c vss nmos_slvt l=20n nfin=8      $ half of gm's NM2 (inn), on the high tap
RS1c  s1c tlc {32.6k*rscale}                    $ twice gm's RS1
RS2c  s2c tlc {32.6k*rscale}                    $ twice gm's RS2
RP1c  vdd p1c {50k*rscale}                        $ twice gm's RP1
NP1c  d1c d1c p1c vdd pmos_lvt l=100n nfin=4    $ half of gm's NP1
RP2c  vdd p2c {50k*rscale}                        $ twice gm's RP2
NP2c  d2c d2c p2c vdd pmos_lvt l=100n nfin=4    $ half of gm's NP2
RPFc  vdd pfc {50k*rscale}                        $ twice gm's RPFA
NPFc  fac d1c pfc vdd pmos_lvt l=100n nfin=4    $ half of gm's NPFA
RNAc  nac vss {70k*rscale}                        $ twice gm's RNA
NNAc  fac fac nac vss nmos_lvt l=100n nfin=2    $ half of gm's diode A
RONPc vdd onpsc {16.67k*rscale}                   $ twice gm's RONP
NONPc ro d2c onpsc vdd pmos_lvt l=100n nfin=12    $ sources 3 (I2 - IREM) / 2, half of gm's NONP
RONNc onnsc vss {23.33k*rscale}                   $ twice gm's RONN
NONNc ro fac onnsc vss nmos_lvt l=100n nfin=6     $ sinks 3 (I1 - IREM) / 2, half of gm's NONN
NTd   tld rt vss vss nmos_lvt l=200n nfin=6         $ tail 3 uA, half of gm's NT
NTRd  prbd rt vss vss nmos_lvt l=100n nfin=1        $ 1 uA into the removal diode, half of gm's NTR
RPRBd vdd prbsd {60k*rscale}                      $ twice gm's RPRB (60 mV)
NPRBd prbd prbd prbsd vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1d  vdd r1sd {120k*rscale}                      $ twice gm's RR1
NR1d  d1d prbd r1sd vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d1
RR2d  vdd r2sd {120k*rscale}                      $ twice gm's RR2
NR2d  d2d prbd r2sd vdd pmos_lvt l=100n nfin=5   $ IREM / 2 off d2
NM1d  d1d vm8 s1d vss nmos_slvt l=20n nfin=8      $ half of gm's NM1 (inp), on the low tap
NM2d  d2d vp8 s2d vss nmos_slvt l=20n nfin=8      $ half of gm's NM2 (inn), on the high tap
RS1d  s1d tld {32.6k*rscale}                    $ twice gm's RS1
RS2d  s2d tld {32.6k*rscale}                    $ twice gm's RS2
RP1d  vdd p1d {50k*rscale}                        $ twice gm's RP1
NP1d  d1d d1d p1d vdd pmos_lvt l=100n nfin=4    $ half of gm's NP1
RP2d  vdd p2d {50k*rscale}                        $ twice gm's RP2
NP2d  d2d d2d p2d vdd pmos_lvt l=100n nfin=4    $ half of gm's NP2
RPFd  vdd pfd {50k*rscale}                        $ twice gm's RPFA
NPFd  fad d1d pfd vdd pmos_lvt l=100n nfin=4    $ half of gm's NPFA
RNAd  nad vss {70k*rscale}                        $ twice gm's RNA
NNAd  fad fad nad vss nmos_lvt l=100n nfin=2    $ half of gm's diode A
RONPd vdd onpsd {16.67k*rscale}                   $ twice gm's RONP
NONPd ro d2d onpsd vdd pmos_lvt l=100n nfin=12    $ sources 3 (I2 - IREM) / 2, half of gm's NONP
RONNd onnsd vss {23.33k*rscale}                   $ twice gm's RONN
NONNd ro fad onnsd vss nmos_lvt l=100n nfin=6     $ sinks 3 (I1 - IREM) / 2, half of gm's NONN

* ---- wire load on every internal net
Cw_ng   ng   vss {0.15f*wire}
Cw_pg   pg   vss {0.15f*wire}
Cw_rbs  rbs  vss {0.15f*wire}
Cw_st   st   vss {0.15f*wire}
Cw_stn  stn  vss {0.15f*wire}
Cw_lt   lt   vss {0.15f*wire}
Cw_vqh    vqh    vss {0.15f*wire}
Cw_vp8    vp8    vss {0.15f*wire}
Cw_vm8    vm8    vss {0.15f*wire}
Cw_vql    vql    vss {0.15f*wire}
Cw_rt     rt     vss {0.15f*wire}
Cw_ro     ro     vss {0.15f*wire}
Cw_tla    tla    vss {0.15f*wire}
Cw_prba   prba   vss {0.15f*wire}
Cw_prbsa  prbsa  vss {0.15f*wire}
Cw_r1sa   r1sa   vss {0.15f*wire}
Cw_r2sa   r2sa   vss {0.15f*wire}
Cw_d1a    d1a    vss {0.15f*wire}
Cw_d2a    d2a    vss {0.15f*wire}
Cw_s1a    s1a    vss {0.15f*wire}
Cw_s2a    s2a    vss {0.15f*wire}
Cw_p1a    p1a    vss {0.15f*wire}
Cw_p2a    p2a    vss {0.15f*wire}
Cw_pfa    pfa    vss {0.15f*wire}
Cw_faa    faa    vss {0.15f*wire}
Cw_naa    naa    vss {0.15f*wire}
Cw_onpsa  onpsa  vss {0.15f*wire}
Cw_onnsa  onnsa  vss {0.15f*wire}
Cw_tlb    tlb    vss {0.15f*wire}
Cw_prbb   prbb   vss {0.15f*wire}
Cw_prbsb  prbsb  vss {0.15f*wire}
Cw_r1sb   r1sb   vss {0.15f*wire}
Cw_r2sb   r2sb   vss {0.15f*wire}
Cw_d1b    d1b    vss {0.15f*wire}
Cw_d2b    d2b    vss {0.15f*wire}
Cw_s1b    s1b    vss {0.15f*wire}
Cw_s2b    s2b    vss {0.15f*wire}
Cw_p1b    p1b    vss {0.15f*wire}
Cw_p2b    p2b    vss {0.15f*wire}
Cw_pfb    pfb    vss {0.15f*wire}
Cw_fab    fab    vss {0.15f*wire}
Cw_nab    nab    vss {0.15f*wire}
Cw_onpsb  onpsb  vss {0.15f*wire}
Cw_onnsb  onnsb  vss {0.15f*wire}
Cw_tlc    tlc    vss {0.15f*wire}
Cw_prbc   prbc   vss {0.15f*wire}
Cw_prbsc  prbsc  vss {0.15f*wire}
Cw_r1sc   r1sc   vss {0.15f*wire}
Cw_r2sc   r2sc   vss {0.15f*wire}
Cw_d1c    d1c    vss {0.15f*wire}
Cw_d2c    d2c    vss {0.15f*wire}
Cw_s1c    s1c    vss {0.15f*wire}
Cw_s2c    s2c    vss {0.15f*wire}
Cw_p1c    p1c    vss {0.15f*wire}
Cw_p2c    p2c    vss {0.15f*wire}
Cw_pfc    pfc    vss {0.15f*wire}
Cw_fac    fac    vss {0.15f*wire}
Cw_nac    nac    vss {0.15f*wire}
Cw_onpsc  onpsc  vss {0.15f*wire}
Cw_onnsc  onnsc  vss {0.15f*wire}
Cw_tld    tld    vss {0.15f*wire}
Cw_prbd   prbd   vss {0.15f*wire}
Cw_prbsd  prbsd  vss {0.15f*wire}
Cw_r1sd   r1sd   vss {0.15f*wire}
Cw_r2sd   r2sd   vss {0.15f*wire}
Cw_d1d    d1d    vss {0.15f*wire}
Cw_d2d    d2d    vss {0.15f*wire}
Cw_s1d    s1d    vss {0.15f*wire}
Cw_s2d    s2d    vss {0.15f*wire}
Cw_p1d    p1d    vss {0.15f*wire}
Cw_p2d    p2d    vss {0.15f*wire}
Cw_pfd    pfd    vss {0.15f*wire}
Cw_fad    fad    vss {0.15f*wire}
Cw_nad    nad    vss {0.15f*wire}
Cw_onpsd  onpsd  vss {0.15f*wire}
Cw_onnsd  onnsd  vss {0.15f*wire}
Cw_pdb    pdb    vss {0.15f*wire}
Cw_lb     lb     vss {0.15f*wire}
Cw_bp1s   bp1s   vss {0.15f*wire}
Cw_bp2s   bp2s   vss {0.15f*wire}
Cw_s1s    s1s    vss {0.15f*wire}
Cw_o1s    o1s    vss {0.15f*wire}
Cw_o2s    o2s    vss {0.15f*wire}
.ends bias
