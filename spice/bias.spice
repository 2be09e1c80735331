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
*          ibcp = 1.5 x Gm_pair x (vhi - vlo) = 0.5 x Gm,NEG x (vhi - vlo) by design
*          (measured 0.52 at tt, 0.59 at ss, 0.49 at ff: bench/blk_gm.py gm_rep_ratio)
*
* Topology: a beta multiplier with slvt NMOS (NB1 : NB2 = 1 : 4, RB at NB2's source) sets
* gm(NB1) = const / RB, so gm's input pair (same device, same current density) and its
* resistor RDEG scale together and Gm goes as 1/R.  Start-up: NS1 copies the core current into
* node st, pulled down by RST; while the core is off st stays low and NST injects current
* into the NMOS diode.  The replica (design review DR4) is two copies of gm's input stage
* (pair, one tail, source resistors, the tail from a 5 uA diode as in gm), both driven by the ladder taps
* vmid +- (vhi - vlo)/4, so each sees (vhi - vlo)/2 around the same common mode as gm at lock;
* their drains are summed, so the output difference is Gm_pair x (vhi - vlo).  That difference
* is mirrored 1.5 x into ibcp, so Icp x R_eff = ibcp x 2 / Gm,NEG = vhi - vlo at the unit
* code, whatever the supply, the resistors and the mobility.
.subckt bias vdd vss pd vref vlo vmid vhi ibgm ibcp

* ---- power-down logic
NPD1  pdb pd vdd vdd pmos_lvt l=20n nfin=1           $ inverter: pdb
NPD2  pdb pd vss vss nmos_lvt l=20n nfin=1           $ inverter: pdb, minimum size (a static level)

* ---- beta multiplier core, 5 uA a branch at tt
NB1   ng ng vss vss nmos_slvt l=20n nfin=13          $ same device and current density (0.38 uA a fin) as gm's pair: gm tracks 1/RB
NB2   pg ng rbs vss nmos_slvt l=20n nfin=52          $ K = 4: I = n UT ln(4) / RB in weak inversion
RB    rbs vss {9.6k*rscale}                          $ sets 5 uA at tt
NBP1  ng pg vdd vdd pmos_lvt l=40n nfin=4            $ PMOS mirror 1:1; l = 40n for output resistance
NBP2  pg pg vdd vdd pmos_lvt l=40n nfin=4            $ diode side of the PMOS mirror
* start-up and power-down
NS1   st pg vdd vdd pmos_lvt l=40n nfin=4            $ copy of the core current (5 uA) into st
RST   st stn {200k*rscale}                           $ pull-down: 1 uA at most, lost against 5 uA when running
NS2   stn pdb vss vss nmos_lvt l=20n nfin=1          $ opens the pull-down in power-down
NS3   st pdb vdd vdd pmos_lvt l=20n nfin=1           $ holds st high in power-down (start-up off)
NST   ng st vdd vdd pmos_lvt l=20n nfin=1            $ start-up injector: on while st is low
NS4   pg pdb vdd vdd pmos_lvt l=20n nfin=1           $ power-down: PMOS gates to vdd
NS5   ng pd vss vss nmos_lvt l=20n nfin=1            $ power-down: NMOS gates to vss

* ---- ibgm: 5 uA to gm
NO1   ibgm pg vdd vdd pmos_lvt l=40n nfin=4          $ 1:1 copy of the core current

* ---- reference ladder: 25k 5k 5k 5k 5k 25k (70k, 10 uA at tt)
NLP   lt pd vdd vdd pmos_lvt l=20n nfin=12           $ ladder top switch (wide: about 5 mV drop)
RL1   lt vhi {25k*rscale}
RL2   vhi vqh {5k*rscale}
RL3   vqh vmid {5k*rscale}
RL4   vmid vql {5k*rscale}
RL5   vql vlo {5k*rscale}
RL6   vlo lb {25k*rscale}
NLN   lb pdb vss vss nmos_lvt l=20n nfin=10          $ ladder bottom switch, about the drop of NLP
RF    vmid vref {20k*rscale}                         $ vref filter: isolates vmid from preset and switch kicks
CF    vref vss {1p*cscale}                           $ vref decoupling: C1 (227 fF) shared onto it moves vref < 20 %, back in 40 ns

* ---- replica of gm's input stage, two pairs driven by vqh - vql = (vhi - vlo)/2
NO2   rt pg vdd vdd pmos_lvt l=40n nfin=4            $ 5 uA into the replica's tail diode, as ibgm into gm
NRT   rt rt vss vss nmos_lvt l=40n nfin=5            $ as gm's NMB
NRTA  rta rt vss vss nmos_lvt l=40n nfin=6           $ tail of pair A, as gm's NT (6 uA)
NRTB  rtb rt vss vss nmos_lvt l=40n nfin=6           $ tail of pair B
NRA1  r1 vqh ra1 vss nmos_slvt l=20n nfin=8          $ pair A, as gm's NM1/NM2
NRA2  r2 vql ra2 vss nmos_slvt l=20n nfin=8          $ pair A, other side: matched to NRA1
RRA1  ra1 rta {15.4k*rscale}                           $ as gm's RS1/RS2
RRA2  ra2 rta {15.4k*rscale}
NRB1  r1 vqh rb1 vss nmos_slvt l=20n nfin=8          $ pair B, second copy (averages the replica's mismatch)
NRB2  r2 vql rb2 vss nmos_slvt l=20n nfin=8          $ pair B, other side: matched to NRB1
RRB1  rb1 rtb {15.4k*rscale}
RRB2  rb2 rtb {15.4k*rscale}
* loads (6 uA +- 3.4 uA each) and the 1.5 x difference into ibcp
RR1   vdd rp1 {5k*rscale}                            $ 50 mV degeneration (drain r1 must stay near 0.4 V)
NRL1  r1 r1 rp1 vdd pmos_slvt l=100n nfin=10         $ slvt: low Vsg keeps the replica's drains near gm's
RR2   vdd rp2 {5k*rscale}
NRL2  r2 r2 rp2 vdd pmos_slvt l=100n nfin=10         $ load of r2, matched to NRL1
RQP   vdd qps {3.333k*rscale}
NQP   ibcp r1 qps vdd pmos_slvt l=100n nfin=15       $ sources 1.5 x I(r1)
RQF   vdd qfs {5k*rscale}
NQF   qd r2 qfs vdd pmos_slvt l=100n nfin=10         $ copies I(r2) into the NMOS diode
RQD   qdn vss {5k*rscale}
NQD   qd qd qdn vss nmos_lvt l=100n nfin=10          $ NMOS diode for I(r2)
RQN   qnn vss {3.333k*rscale}
NQN   ibcp qd qnn vss nmos_lvt l=100n nfin=15        $ sinks 1.5 x I(r2): ibcp = 1.5 (I(r1) - I(r2))

* ---- wire load on every internal net
Cw_pdb  pdb  vss {0.15f*wire}
Cw_ng   ng   vss {0.15f*wire}
Cw_pg   pg   vss {0.15f*wire}
Cw_rbs  rbs  vss {0.15f*wire}
Cw_st   st   vss {0.15f*wire}
Cw_stn  stn  vss {0.15f*wire}
Cw_lt   lt   vss {0.15f*wire}
Cw_lb   lb   vss {0.15f*wire}
Cw_vqh  vqh  vss {0.15f*wire}
Cw_vql  vql  vss {0.15f*wire}
Cw_rt   rt   vss {0.15f*wire}
Cw_rta  rta  vss {0.15f*wire}
Cw_rtb  rtb  vss {0.15f*wire}
Cw_ra1  ra1  vss {0.15f*wire}
Cw_ra2  ra2  vss {0.15f*wire}
Cw_rb1  rb1  vss {0.15f*wire}
Cw_rb2  rb2  vss {0.15f*wire}
Cw_r1   r1   vss {0.15f*wire}
Cw_r2   r2   vss {0.15f*wire}
Cw_rp1  rp1  vss {0.15f*wire}
Cw_rp2  rp2  vss {0.15f*wire}
Cw_qps  qps  vss {0.15f*wire}
Cw_qfs  qfs  vss {0.15f*wire}
Cw_qd   qd   vss {0.15f*wire}
Cw_qdn  qdn  vss {0.15f*wire}
Cw_qnn  qnn  vss {0.15f*wire}
.ends bias
