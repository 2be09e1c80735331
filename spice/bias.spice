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
* Topology: a beta multiplier with slvt NMOS (NB1 : NB2 = 1 : 16, RB at NB2's source) sets
* gm(NB1) = const / RB, so gm's input pair (slvt, weak inversion) and its source resistors
* scale together and Gm goes as 1/R. Its PMOS mirror and the copies of its current are slvt,
* source-degenerated (125 mV), so their offsets move ibgm and ibcp less. Start-up: NS1 copies
* the core current into node st, pulled down by RST; while the core is off st stays low and
* NST injects current into the NMOS diode.
* The ladder (vref = vmid = vdd/2, vlo and vhi = vmid -+ (vhi - vlo)/2) also gives vp8 and vm8
* = vmid -+ (vhi - vlo)/8 for the replica.
* The replica (design review DR4) is four half-scale copies of gm's outneg path (its input
* pair with one tail and source resistors, the bias removal, the PMOS diodes and the x3 output
* mirrors; half the fins and twice the resistors, so the same current densities in the pair
* and the same drops across its source resistors), each driven by vm8 - vp8 = -(vhi - vlo)/4
* around vmid, where gm works at lock. Their outneg currents add on node ro, which the cascode
* NCA passes to ibcp while holding ro near gm's vx level, whatever cp's diode voltage:
* ibcp = 4 x (Gm,NEG / 2) x (vhi - vlo)/4, so Icp(0) x 2 / Gm,NEG = vhi - vlo at the unit
* code, whatever the supply, the resistors and the mobility (gm's chord at 50 mV, which the
* replica copies, was within 2 % of its slope at tt, ss and ff in a design run of the bench's
* quasi-static I-V).
*
* Mismatch (design review R3-1). gm samples its own offsets away; the replica cannot, so every
* threshold offset in its signal path lands in ibcp, against a drive of only 50 mV (gm's
* linear range). The benches model mismatch as a threshold offset of sigma 10 mV on each
* device line; a wide device is written here as unit devices of equal fins in parallel
* (NAME_1, NAME_2, ...), each its own line, so its offset is that of its whole area (Pelgrom:
* sigma 10 mV / sqrt(units)). The units go where a design run (bias alone at tt, +10 mV on one
* unit of each device at a time) showed the spread: the pairs (1-fin units), the tails' diode
* NRT, the output mirrors, the core's NB1 and NB2 and the mirror copies that make ibgm. The
* replica's mirrors are degenerated harder than gm's where the headroom at ss (0.665 V,
* 125 C) allows: its PMOS diodes and their copies are slvt, whose Vsg is 60 mV below lvt's at
* tt, ss and ff, and their source resistors take those 60 mV more drop, so d1 and d2 (the
* pair's drains) sit within 7 mV of the lvt diodes' levels at tt (d2 21 mV and d1 30 mV lower
* at ss, d1 29 mV higher at ff, where gm_rep_ratio still held within 0.4 %); the removal
* sources and diode A, whose nodes the pair does not see, take 120 and 80 mV. Left by the
* design run (linear, tt): ibcp / (vhi - vlo) 8.4 % rms, of it the pairs 5.3 %; ibgm 6.4 %.
* Cost: 225 devices (70 before); 3.4 uW more at tt, for the tails' diode at 10 uA.
.subckt bias vdd vss pd vref vlo vmid vhi ibgm ibcp

* ---- power-down logic
NPD1  pdb pd vdd vdd pmos_lvt l=20n nfin=1           $ inverter: pdb
NPD2  pdb pd vss vss nmos_lvt l=20n nfin=1           $ inverter: pdb, minimum size (a static level)

* ---- beta multiplier core, 5 uA a branch at tt
NB1_1  ng ng vss vss nmos_slvt l=20n nfin=1          $ slvt like gm's pair, in weak inversion: gm's 1/gm1 tracks RB; 1-fin units: its offset is the core's largest share of ibgm
NB1_2  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 2 of 12
NB1_3  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 3 of 12
NB1_4  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 4 of 12
NB1_5  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 5 of 12
NB1_6  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 6 of 12
NB1_7  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 7 of 12
NB1_8  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 8 of 12
NB1_9  ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 9 of 12
NB1_10 ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 10 of 12
NB1_11 ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 11 of 12
NB1_12 ng ng vss vss nmos_slvt l=20n nfin=1          $ unit 12 of 12
NB2_1  pg ng rbs vss nmos_slvt l=20n nfin=12         $ K = 16: I = n UT ln(16) / RB, 93 mV across RB at tt, twice K = 4's, so a threshold offset moves I half as much
NB2_2  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 2 of 16
NB2_3  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 3 of 16
NB2_4  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 4 of 16
NB2_5  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 5 of 16
NB2_6  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 6 of 16
NB2_7  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 7 of 16
NB2_8  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 8 of 16
NB2_9  pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 9 of 16
NB2_10 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 10 of 16
NB2_11 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 11 of 16
NB2_12 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 12 of 16
NB2_13 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 13 of 16
NB2_14 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 14 of 16
NB2_15 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 15 of 16
NB2_16 pg ng rbs vss nmos_slvt l=20n nfin=12         $ unit 16 of 16
RB    rbs vss {16.8k*rscale}                         $ sets 4.86 uA at tt (ibgm as before)
RBP1  vdd bp1s {25k*rscale}                          $ 125 mV: the core mirror's offset (the core and ibgm current) cut by 1 + gm R
NBP1_1 ng pg bp1s vdd pmos_slvt l=40n nfin=2         $ PMOS mirror 1:1; slvt: 60 mV less Vsg than lvt pays for the 125 mV, pg as high as with lvt at 100 mV
NBP1_2 ng pg bp1s vdd pmos_slvt l=40n nfin=2         $ unit 2 of 4
NBP1_3 ng pg bp1s vdd pmos_slvt l=40n nfin=2         $ unit 3 of 4
NBP1_4 ng pg bp1s vdd pmos_slvt l=40n nfin=2         $ unit 4 of 4
RBP2  vdd bp2s {25k*rscale}                          $ as RBP1
NBP2_1 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ diode side of the PMOS mirror; every copy below reads its offset, so 1-fin units
NBP2_2 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 2 of 8
NBP2_3 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 3 of 8
NBP2_4 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 4 of 8
NBP2_5 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 5 of 8
NBP2_6 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 6 of 8
NBP2_7 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 7 of 8
NBP2_8 pg pg bp2s vdd pmos_slvt l=40n nfin=1         $ unit 8 of 8
* start-up and power-down
RS1   vdd s1s {25k*rscale}                           $ as RBP1
NS1   st pg s1s vdd pmos_slvt l=40n nfin=8           $ copy of the core current (5 uA) into st
RST   st stn {200k*rscale}                           $ pull-down: 1 uA at most, lost against 5 uA when running
NS2   stn pdb vss vss nmos_lvt l=20n nfin=1          $ opens the pull-down in power-down
NS3   st pdb vdd vdd pmos_lvt l=20n nfin=1           $ holds st high in power-down (start-up off)
NST   ng st vdd vdd pmos_lvt l=20n nfin=1            $ start-up injector: on while st is low
NS4   pg pdb vdd vdd pmos_lvt l=20n nfin=1           $ power-down: PMOS gates to vdd
NS5   ng pd vss vss nmos_lvt l=20n nfin=1            $ power-down: NMOS gates to vss

* ---- ibgm: 5 uA to gm
RO1   vdd o1s {25k*rscale}                           $ as RBP1; o1s stays 0.19 V above gm's diode at ss
NO1_1  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ 1:1 copy of the core current, 1-fin units (its offset is ibgm's)
NO1_2  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 2 of 8
NO1_3  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 3 of 8
NO1_4  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 4 of 8
NO1_5  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 5 of 8
NO1_6  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 6 of 8
NO1_7  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 7 of 8
NO1_8  ibgm pg o1s vdd pmos_slvt l=40n nfin=1        $ unit 8 of 8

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

* ---- replica of gm's outneg path (design review DR4): four half-scale copies (a to d) of
*      gm's input pair, bias removal, PMOS diodes and x3 output mirrors (half the fins, twice
*      the resistors where gm's drops are copied: half of gm's Gm,NEG), each driven by
*      vm8 - vp8 = -(vhi - vlo)/4 around vmid (gm's working point), their outneg currents
*      summed: ibcp = 4 x (Gm,NEG / 2) x (vhi - vlo)/4 = 0.5 Gm,NEG (vhi - vlo). Compression
*      at 50 mV (within 2 % at every corner) and the tail's output resistance follow gm's;
*      four copies average their own mismatch. The tails' diode takes twice gm's current
*      in twice its fins (the same density, so the tails copy gm's NT as before), so it
*      can be ten units.
RO2   vdd o2s {12.5k*rscale}                         $ as RBP1 at twice the current
NO2_1  rt pg o2s vdd pmos_slvt l=40n nfin=4          $ 10 uA into the replicas' tail diode, twice ibgm into gm (2 x NO1)
NO2_2  rt pg o2s vdd pmos_slvt l=40n nfin=4          $ unit 2 of 4
NO2_3  rt pg o2s vdd pmos_slvt l=40n nfin=4          $ unit 3 of 4
NO2_4  rt pg o2s vdd pmos_slvt l=40n nfin=4          $ unit 4 of 4
NRT_1  rt rt vss vss nmos_lvt l=100n nfin=1          $ as gm's NMB, 1 uA a fin; shared by the four tails, so its offset does not average: 1-fin units
NRT_2  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 2 of 10
NRT_3  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 3 of 10
NRT_4  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 4 of 10
NRT_5  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 5 of 10
NRT_6  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 6 of 10
NRT_7  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 7 of 10
NRT_8  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 8 of 10
NRT_9  rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 9 of 10
NRT_10 rt rt vss vss nmos_lvt l=100n nfin=1          $ unit 10 of 10
NCA   ibcp vss ro vdd pmos_lvt l=100n nfin=10        $ passes the replicas' sum to ibcp and holds ro near 0.34 V,
*                                                      gm's vx level at every corner (lvt at 1 uA a fin: Vsg 0.34 to 0.35 V)
* -- copy a
NTa_1   tla rt vss vss nmos_lvt l=200n nfin=3        $ tail 3 uA, half of gm's NT
NTa_2   tla rt vss vss nmos_lvt l=200n nfin=3        $ unit 2 of 2
NTRa   prba rt vss vss nmos_lvt l=100n nfin=1   $ 1 uA into the removal diode, half of gm's NTR
RPRBa  vdd prbsa {120k*rscale}                  $ 120 mV (gm's 60): the removal's offset cut by 1 + gm R; NR2 keeps 0.19 V of Vsd at ss
NPRBa  prba prba prbsa vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1a   vdd r1sa {240k*rscale}                   $ as RPRB at half the current
NR1a   d1a prba r1sa vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d1
RR2a   vdd r2sa {240k*rscale}                   $ as RR1
NR2a   d2a prba r2sa vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d2
NM1a_1  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ half of gm's NM1 (inp), on the low tap; 1-fin units: the pair's offset against the 50 mV drive is the replica's largest share
NM1a_2  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM1a_3  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM1a_4  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM1a_5  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM1a_6  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM1a_7  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM1a_8  d1a vm8 s1a vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
NM2a_1  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ half of gm's NM2 (inn), on the high tap, as NM1
NM2a_2  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM2a_3  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM2a_4  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM2a_5  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM2a_6  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM2a_7  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM2a_8  d2a vp8 s2a vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
RS1a   s1a tla {32.6k*rscale}                 $ twice gm's RS1
RS2a   s2a tla {32.6k*rscale}                 $ twice gm's RS2
RP1a   vdd p1a {150k*rscale}                    $ 0.5 uA at tt: 75 mV where gm's lvt diode drops 25 mV; d1 within 7 mV of it
NP1a_1  d1a d1a p1a vdd pmos_slvt l=100n nfin=2      $ half of gm's NP1; slvt: 60 mV less Vsg for more degeneration, d1 kept
NP1a_2  d1a d1a p1a vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RP2a   vdd p2a {99k*rscale}                     $ 1.37 uA at tt: 136 mV where gm's lvt diode drops 68 mV; d2 within 7 mV of it
NP2a_1  d2a d2a p2a vdd pmos_slvt l=100n nfin=1      $ half of gm's NP2, as NP1; 1-fin units, it carries the larger current
NP2a_2  d2a d2a p2a vdd pmos_slvt l=100n nfin=1      $ unit 2 of 4
NP2a_3  d2a d2a p2a vdd pmos_slvt l=100n nfin=1      $ unit 3 of 4
NP2a_4  d2a d2a p2a vdd pmos_slvt l=100n nfin=1      $ unit 4 of 4
RPFa   vdd pfa {150k*rscale}                    $ as RP1
NPFa_1  faa d1a pfa vdd pmos_slvt l=100n nfin=2      $ 1:1 copy of NP1 into diode A; 0.15 V of Vsd at ss
NPFa_2  faa d1a pfa vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RNAa   naa vss {160k*rscale}                    $ 80 mV at tt (gm's 30 mV: gm samples its offsets, the replica cannot); fa keeps NPF saturated at ss
NNAa_1  faa faa naa vss nmos_lvt l=100n nfin=1       $ half of gm's diode A
NNAa_2  faa faa naa vss nmos_lvt l=100n nfin=1       $ unit 2 of 2
RONPa  vdd onpsa {33k*rscale}                   $ RP2 / 3
NONPa_1 ro d2a onpsa vdd pmos_slvt l=100n nfin=4     $ sources 3 (I2 - IREM) / 2: three units, each NP2's size
NONPa_2 ro d2a onpsa vdd pmos_slvt l=100n nfin=4     $ unit 2 of 3
NONPa_3 ro d2a onpsa vdd pmos_slvt l=100n nfin=4     $ unit 3 of 3
RONNa  onnsa vss {53.33k*rscale}                $ RNA / 3
NONNa_1 ro faa onnsa vss nmos_lvt l=100n nfin=2      $ sinks 3 (I1 - IREM) / 2: three units, each diode A's size; 0.2 V of Vds at ss
NONNa_2 ro faa onnsa vss nmos_lvt l=100n nfin=2      $ unit 2 of 3
NONNa_3 ro faa onnsa vss nmos_lvt l=100n nfin=2      $ unit 3 of 3
* -- copy b
NTb_1   tlb rt vss vss nmos_lvt l=200n nfin=3        $ tail 3 uA, half of gm's NT
NTb_2   tlb rt vss vss nmos_lvt l=200n nfin=3        $ unit 2 of 2
NTRb   prbb rt vss vss nmos_lvt l=100n nfin=1   $ 1 uA into the removal diode, half of gm's NTR
RPRBb  vdd prbsb {120k*rscale}                  $ 120 mV (gm's 60): the removal's offset cut by 1 + gm R; NR2 keeps 0.19 V of Vsd at ss
NPRBb  prbb prbb prbsb vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1b   vdd r1sb {240k*rscale}                   $ as RPRB at half the current
NR1b   d1b prbb r1sb vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d1
RR2b   vdd r2sb {240k*rscale}                   $ as RR1
NR2b   d2b prbb r2sb vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d2
NM1b_1  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ half of gm's NM1 (inp), on the low tap; 1-fin units: the pair's offset against the 50 mV drive is the replica's largest share
NM1b_2  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM1b_3  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM1b_4  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM1b_5  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM1b_6  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM1b_7  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM1b_8  d1b vm8 s1b vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
NM2b_1  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ half of gm's NM2 (inn), on the high tap, as NM1
NM2b_2  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM2b_3  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM2b_4  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM2b_5  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM2b_6  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM2b_7  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM2b_8  d2b vp8 s2b vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
RS1b   s1b tlb {32.6k*rscale}                 $ twice gm's RS1
RS2b   s2b tlb {32.6k*rscale}                 $ twice gm's RS2
RP1b   vdd p1b {150k*rscale}                    $ 0.5 uA at tt: 75 mV where gm's lvt diode drops 25 mV; d1 within 7 mV of it
NP1b_1  d1b d1b p1b vdd pmos_slvt l=100n nfin=2      $ half of gm's NP1; slvt: 60 mV less Vsg for more degeneration, d1 kept
NP1b_2  d1b d1b p1b vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RP2b   vdd p2b {99k*rscale}                     $ 1.37 uA at tt: 136 mV where gm's lvt diode drops 68 mV; d2 within 7 mV of it
NP2b_1  d2b d2b p2b vdd pmos_slvt l=100n nfin=1      $ half of gm's NP2, as NP1; 1-fin units, it carries the larger current
NP2b_2  d2b d2b p2b vdd pmos_slvt l=100n nfin=1      $ unit 2 of 4
NP2b_3  d2b d2b p2b vdd pmos_slvt l=100n nfin=1      $ unit 3 of 4
NP2b_4  d2b d2b p2b vdd pmos_slvt l=100n nfin=1      $ unit 4 of 4
RPFb   vdd pfb {150k*rscale}                    $ as RP1
NPFb_1  fab d1b pfb vdd pmos_slvt l=100n nfin=2      $ 1:1 copy of NP1 into diode A; 0.15 V of Vsd at ss
NPFb_2  fab d1b pfb vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RNAb   nab vss {160k*rscale}                    $ 80 mV at tt (gm's 30 mV: gm samples its offsets, the replica cannot); fa keeps NPF saturated at ss
NNAb_1  fab fab nab vss nmos_lvt l=100n nfin=1       $ half of gm's diode A
NNAb_2  fab fab nab vss nmos_lvt l=100n nfin=1       $ unit 2 of 2
RONPb  vdd onpsb {33k*rscale}                   $ RP2 / 3
NONPb_1 ro d2b onpsb vdd pmos_slvt l=100n nfin=4     $ sources 3 (I2 - IREM) / 2: three units, each NP2's size
NONPb_2 ro d2b onpsb vdd pmos_slvt l=100n nfin=4     $ unit 2 of 3
NONPb_3 ro d2b onpsb vdd pmos_slvt l=100n nfin=4     $ unit 3 of 3
RONNb  onnsb vss {53.33k*rscale}                $ RNA / 3
NONNb_1 ro fab onnsb vss nmos_lvt l=100n nfin=2      $ sinks 3 (I1 - IREM) / 2: three units, each diode A's size; 0.2 V of Vds at ss
NONNb_2 ro fab onnsb vss nmos_lvt l=100n nfin=2      $ unit 2 of 3
NONNb_3 ro fab onnsb vss nmos_lvt l=100n nfin=2      $ unit 3 of 3
* -- copy c
NTc_1   tlc rt vss vss nmos_lvt l=200n nfin=3        $ tail 3 uA, half of gm's NT
NTc_2   tlc rt vss vss nmos_lvt l=200n nfin=3        $ unit 2 of 2
NTRc   prbc rt vss vss nmos_lvt l=100n nfin=1   $ 1 uA into the removal diode, half of gm's NTR
RPRBc  vdd prbsc {120k*rscale}                  $ 120 mV (gm's 60): the removal's offset cut by 1 + gm R; NR2 keeps 0.19 V of Vsd at ss
NPRBc  prbc prbc prbsc vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1c   vdd r1sc {240k*rscale}                   $ as RPRB at half the current
NR1c   d1c prbc r1sc vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d1
RR2c   vdd r2sc {240k*rscale}                   $ as RR1
NR2c   d2c prbc r2sc vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d2
NM1c_1  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ half of gm's NM1 (inp), on the low tap; 1-fin units: the pair's offset against the 50 mV drive is the replica's largest share
NM1c_2  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM1c_3  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM1c_4  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM1c_5  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM1c_6  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM1c_7  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM1c_8  d1c vm8 s1c vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
NM2c_1  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ half of gm's NM2 (inn), on the high tap, as NM1
NM2c_2  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM2c_3  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM2c_4  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM2c_5  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM2c_6  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM2c_7  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM2c_8  d2c vp8 s2c vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
RS1c   s1c tlc {32.6k*rscale}                 $ twice gm's RS1
RS2c   s2c tlc {32.6k*rscale}                 $ twice gm's RS2
RP1c   vdd p1c {150k*rscale}                    $ 0.5 uA at tt: 75 mV where gm's lvt diode drops 25 mV; d1 within 7 mV of it
NP1c_1  d1c d1c p1c vdd pmos_slvt l=100n nfin=2      $ half of gm's NP1; slvt: 60 mV less Vsg for more degeneration, d1 kept
NP1c_2  d1c d1c p1c vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RP2c   vdd p2c {99k*rscale}                     $ 1.37 uA at tt: 136 mV where gm's lvt diode drops 68 mV; d2 within 7 mV of it
NP2c_1  d2c d2c p2c vdd pmos_slvt l=100n nfin=1      $ half of gm's NP2, as NP1; 1-fin units, it carries the larger current
NP2c_2  d2c d2c p2c vdd pmos_slvt l=100n nfin=1      $ unit 2 of 4
NP2c_3  d2c d2c p2c vdd pmos_slvt l=100n nfin=1      $ unit 3 of 4
NP2c_4  d2c d2c p2c vdd pmos_slvt l=100n nfin=1      $ unit 4 of 4
RPFc   vdd pfc {150k*rscale}                    $ as RP1
NPFc_1  fac d1c pfc vdd pmos_slvt l=100n nfin=2      $ 1:1 copy of NP1 into diode A; 0.15 V of Vsd at ss
NPFc_2  fac d1c pfc vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RNAc   nac vss {160k*rscale}                    $ 80 mV at tt (gm's 30 mV: gm samples its offsets, the replica cannot); fa keeps NPF saturated at ss
NNAc_1  fac fac nac vss nmos_lvt l=100n nfin=1       $ half of gm's diode A
NNAc_2  fac fac nac vss nmos_lvt l=100n nfin=1       $ unit 2 of 2
RONPc  vdd onpsc {33k*rscale}                   $ RP2 / 3
NONPc_1 ro d2c onpsc vdd pmos_slvt l=100n nfin=4     $ sources 3 (I2 - IREM) / 2: three units, each NP2's size
NONPc_2 ro d2c onpsc vdd pmos_slvt l=100n nfin=4     $ unit 2 of 3
NONPc_3 ro d2c onpsc vdd pmos_slvt l=100n nfin=4     $ unit 3 of 3
RONNc  onnsc vss {53.33k*rscale}                $ RNA / 3
NONNc_1 ro fac onnsc vss nmos_lvt l=100n nfin=2      $ sinks 3 (I1 - IREM) / 2: three units, each diode A's size; 0.2 V of Vds at ss
NONNc_2 ro fac onnsc vss nmos_lvt l=100n nfin=2      $ unit 2 of 3
NONNc_3 ro fac onnsc vss nmos_lvt l=100n nfin=2      $ unit 3 of 3
* -- copy d
NTd_1   tld rt vss vss nmos_lvt l=200n nfin=3        $ tail 3 uA, half of gm's NT
NTd_2   tld rt vss vss nmos_lvt l=200n nfin=3        $ unit 2 of 2
NTRd   prbd rt vss vss nmos_lvt l=100n nfin=1   $ 1 uA into the removal diode, half of gm's NTR
RPRBd  vdd prbsd {120k*rscale}                  $ 120 mV (gm's 60): the removal's offset cut by 1 + gm R; NR2 keeps 0.19 V of Vsd at ss
NPRBd  prbd prbd prbsd vdd pmos_lvt l=100n nfin=10 $ removal diode, 0.1 uA a fin, feeds NR1 and NR2 at half gm's
RR1d   vdd r1sd {240k*rscale}                   $ as RPRB at half the current
NR1d   d1d prbd r1sd vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d1
RR2d   vdd r2sd {240k*rscale}                   $ as RR1
NR2d   d2d prbd r2sd vdd pmos_lvt l=100n nfin=5 $ IREM / 2 off d2
NM1d_1  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ half of gm's NM1 (inp), on the low tap; 1-fin units: the pair's offset against the 50 mV drive is the replica's largest share
NM1d_2  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM1d_3  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM1d_4  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM1d_5  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM1d_6  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM1d_7  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM1d_8  d1d vm8 s1d vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
NM2d_1  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ half of gm's NM2 (inn), on the high tap, as NM1
NM2d_2  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 2 of 8
NM2d_3  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 3 of 8
NM2d_4  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 4 of 8
NM2d_5  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 5 of 8
NM2d_6  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 6 of 8
NM2d_7  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 7 of 8
NM2d_8  d2d vp8 s2d vss nmos_slvt l=20n nfin=1       $ unit 8 of 8
RS1d   s1d tld {32.6k*rscale}                 $ twice gm's RS1
RS2d   s2d tld {32.6k*rscale}                 $ twice gm's RS2
RP1d   vdd p1d {150k*rscale}                    $ 0.5 uA at tt: 75 mV where gm's lvt diode drops 25 mV; d1 within 7 mV of it
NP1d_1  d1d d1d p1d vdd pmos_slvt l=100n nfin=2      $ half of gm's NP1; slvt: 60 mV less Vsg for more degeneration, d1 kept
NP1d_2  d1d d1d p1d vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RP2d   vdd p2d {99k*rscale}                     $ 1.37 uA at tt: 136 mV where gm's lvt diode drops 68 mV; d2 within 7 mV of it
NP2d_1  d2d d2d p2d vdd pmos_slvt l=100n nfin=1      $ half of gm's NP2, as NP1; 1-fin units, it carries the larger current
NP2d_2  d2d d2d p2d vdd pmos_slvt l=100n nfin=1      $ unit 2 of 4
NP2d_3  d2d d2d p2d vdd pmos_slvt l=100n nfin=1      $ unit 3 of 4
NP2d_4  d2d d2d p2d vdd pmos_slvt l=100n nfin=1      $ unit 4 of 4
RPFd   vdd pfd {150k*rscale}                    $ as RP1
NPFd_1  fad d1d pfd vdd pmos_slvt l=100n nfin=2      $ 1:1 copy of NP1 into diode A; 0.15 V of Vsd at ss
NPFd_2  fad d1d pfd vdd pmos_slvt l=100n nfin=2      $ unit 2 of 2
RNAd   nad vss {160k*rscale}                    $ 80 mV at tt (gm's 30 mV: gm samples its offsets, the replica cannot); fa keeps NPF saturated at ss
NNAd_1  fad fad nad vss nmos_lvt l=100n nfin=1       $ half of gm's diode A
NNAd_2  fad fad nad vss nmos_lvt l=100n nfin=1       $ unit 2 of 2
RONPd  vdd onpsd {33k*rscale}                   $ RP2 / 3
NONPd_1 ro d2d onpsd vdd pmos_slvt l=100n nfin=4     $ sources 3 (I2 - IREM) / 2: three units, each NP2's size
NONPd_2 ro d2d onpsd vdd pmos_slvt l=100n nfin=4     $ unit 2 of 3
NONPd_3 ro d2d onpsd vdd pmos_slvt l=100n nfin=4     $ unit 3 of 3
RONNd  onnsd vss {53.33k*rscale}                $ RNA / 3
NONNd_1 ro fad onnsd vss nmos_lvt l=100n nfin=2      $ sinks 3 (I1 - IREM) / 2: three units, each diode A's size; 0.2 V of Vds at ss
NONNd_2 ro fad onnsd vss nmos_lvt l=100n nfin=2      $ unit 2 of 3
NONNd_3 ro fad onnsd vss nmos_lvt l=100n nfin=2      $ unit 3 of 3

* ---- wire load on every internal net
Cw_pdb   pdb   vss {0.15f*wire}
Cw_ng    ng    vss {0.15f*wire}
Cw_pg    pg    vss {0.15f*wire}
Cw_rbs   rbs   vss {0.15f*wire}
Cw_bp1s  bp1s  vss {0.15f*wire}
Cw_bp2s  bp2s  vss {0.15f*wire}
Cw_s1s   s1s   vss {0.15f*wire}
Cw_st    st    vss {0.15f*wire}
Cw_stn   stn   vss {0.15f*wire}
Cw_o1s   o1s   vss {0.15f*wire}
Cw_lt    lt    vss {0.15f*wire}
Cw_vqh   vqh   vss {0.15f*wire}
Cw_vp8   vp8   vss {0.15f*wire}
Cw_vm8   vm8   vss {0.15f*wire}
Cw_vql   vql   vss {0.15f*wire}
Cw_lb    lb    vss {0.15f*wire}
Cw_o2s   o2s   vss {0.15f*wire}
Cw_rt    rt    vss {0.15f*wire}
Cw_ro    ro    vss {0.15f*wire}
Cw_tla   tla   vss {0.15f*wire}
Cw_prba  prba  vss {0.15f*wire}
Cw_prbsa prbsa vss {0.15f*wire}
Cw_r1sa  r1sa  vss {0.15f*wire}
Cw_d1a   d1a   vss {0.15f*wire}
Cw_r2sa  r2sa  vss {0.15f*wire}
Cw_d2a   d2a   vss {0.15f*wire}
Cw_s1a   s1a   vss {0.15f*wire}
Cw_s2a   s2a   vss {0.15f*wire}
Cw_p1a   p1a   vss {0.15f*wire}
Cw_p2a   p2a   vss {0.15f*wire}
Cw_pfa   pfa   vss {0.15f*wire}
Cw_faa   faa   vss {0.15f*wire}
Cw_naa   naa   vss {0.15f*wire}
Cw_onpsa onpsa vss {0.15f*wire}
Cw_onnsa onnsa vss {0.15f*wire}
Cw_tlb   tlb   vss {0.15f*wire}
Cw_prbb  prbb  vss {0.15f*wire}
Cw_prbsb prbsb vss {0.15f*wire}
Cw_r1sb  r1sb  vss {0.15f*wire}
Cw_d1b   d1b   vss {0.15f*wire}
Cw_r2sb  r2sb  vss {0.15f*wire}
Cw_d2b   d2b   vss {0.15f*wire}
Cw_s1b   s1b   vss {0.15f*wire}
Cw_s2b   s2b   vss {0.15f*wire}
Cw_p1b   p1b   vss {0.15f*wire}
Cw_p2b   p2b   vss {0.15f*wire}
Cw_pfb   pfb   vss {0.15f*wire}
Cw_fab   fab   vss {0.15f*wire}
Cw_nab   nab   vss {0.15f*wire}
Cw_onpsb onpsb vss {0.15f*wire}
Cw_onnsb onnsb vss {0.15f*wire}
Cw_tlc   tlc   vss {0.15f*wire}
Cw_prbc  prbc  vss {0.15f*wire}
Cw_prbsc prbsc vss {0.15f*wire}
Cw_r1sc  r1sc  vss {0.15f*wire}
Cw_d1c   d1c   vss {0.15f*wire}
Cw_r2sc  r2sc  vss {0.15f*wire}
Cw_d2c   d2c   vss {0.15f*wire}
Cw_s1c   s1c   vss {0.15f*wire}
Cw_s2c   s2c   vss {0.15f*wire}
Cw_p1c   p1c   vss {0.15f*wire}
Cw_p2c   p2c   vss {0.15f*wire}
Cw_pfc   pfc   vss {0.15f*wire}
Cw_fac   fac   vss {0.15f*wire}
Cw_nac   nac   vss {0.15f*wire}
Cw_onpsc onpsc vss {0.15f*wire}
Cw_onnsc onnsc vss {0.15f*wire}
Cw_tld   tld   vss {0.15f*wire}
Cw_prbd  prbd  vss {0.15f*wire}
Cw_prbsd prbsd vss {0.15f*wire}
Cw_r1sd  r1sd  vss {0.15f*wire}
Cw_d1d   d1d   vss {0.15f*wire}
Cw_r2sd  r2sd  vss {0.15f*wire}
Cw_d2d   d2d   vss {0.15f*wire}
Cw_s1d   s1d   vss {0.15f*wire}
Cw_s2d   s2d   vss {0.15f*wire}
Cw_p1d   p1d   vss {0.15f*wire}
Cw_p2d   p2d   vss {0.15f*wire}
Cw_pfd   pfd   vss {0.15f*wire}
Cw_fad   fad   vss {0.15f*wire}
Cw_nad   nad   vss {0.15f*wire}
Cw_onpsd onpsd vss {0.15f*wire}
Cw_onnsd onnsd vss {0.15f*wire}
.ends bias
