* nonovl: non-overlapping two-phase clock from the reference, for the switches of dtlf and
* the gm windows.
*
* Ports: vdd vss ref phr phrb phs phsb
*   phr   REF phase: high while ref is high, from a gate delay after ref rises (about 45 ps
*         at tt) to ref's fall
*   phs   SW phase: from the non-overlap after ref falls until about 1.5 ns after ref falls
*         (design review DR15: a reference stuck low never leaves SW1 closed, so vprop is
*         never joined to vx for long); it also ends if ref rises first
*   phrb, phsb  complements, aligned with phr and phs for transmission gates
*
* Topology: the classic cross-coupled NOR pair. phr's NOR takes the inverted ref and phs
* delayed; phs's NOR takes ref, phr delayed and the time-out tmo. A phase can start only
* after the other has fallen at the output pin and that fall has crossed a delay of two
* long-gate inverters, so the non-overlap counts the output buffers too and holds whatever
* the load. The delay inverters set the gap from phr's fall to phs's rise: at least 30 ps
* at ff, where gates are fastest (measured 45 ps at ff, 62 at tt, 86 at ss with 3 fF loads,
* bench/blk_pfd.py); from phs's fall to phr's rise the gap is now about 0.5 ns.
* Each output pair is two inverters (true output) and an always-on transmission gate plus one
* inverter (complement), whose delays match, with a weak cross-coupled pair pulling them
* together.
*
* Time-out (DR15): while ref is low a 1-fin NMOS of 300 nm gate discharges a 100 nm long NMOS
* capacitor from vdd, and a high-threshold detector (3 : 1) raises tmo about 1.5 ns after
* ref falls; a rising ref resets the capacitor through a 3-fin PMOS within about 0.3 ns.
* MOS devices only, so R and C apart do not move it; the capacitor's inversion charge shrinks
* with the threshold where the driver weakens (ss, hot), which holds the SW width at 1.40 to
* 1.58 ns over ss, tt, ff at 0.665 and 0.735 V and -40 and 125 C (bench/blk_pfd.py, phs_ns;
* a plain inverter chain spreads 1.8 : 1 over the same points). The share of C1 onto C2
* settles in well under 100 ps, so the width need not be precise; if the time-out were ever
* slower than ref's low half, the SW phase would simply end when ref rises, as before.

.subckt nonovl vdd vss ref phr phrb phs phsb

Nq1p refb ref vdd vdd pmos_lvt l=20n nfin=1    $ input inverter: ref drives only this and the S NOR
Nq1n refb ref vss vss nmos_lvt l=20n nfin=1    $ same
Cw_refb refb vss {0.15f*wire}

* ------------------------------------------------ REF phase: phr = NOR(refb, phs delayed)
Nr1 rn1 refb vdd vdd pmos_lvt l=20n nfin=2     $ NOR(refb, sd): series p, twice the fins
Nr2 ri sd rn1 vdd pmos_lvt l=20n nfin=2        $ same
Nr3 ri refb vss vss nmos_lvt l=20n nfin=1      $ same, parallel n
Nr4 ri sd vss vss nmos_lvt l=20n nfin=1        $ same
Nr5p ra ri vdd vdd pmos_lvt l=20n nfin=1       $ first inverter of the true output
Nr5n ra ri vss vss nmos_lvt l=20n nfin=2       $ 2 fins: the output's rise matches the complement's
*                                                fall through the gate (skew 4.5 to 0.7 ps at ss)
Nr6p phr ra vdd vdd pmos_lvt l=20n nfin=3      $ drives dtlf's gates (3 fF), gm's window and wire
Nr6n phr ra vss vss nmos_lvt l=20n nfin=3      $ same
Nr7 rt vss ri vdd pmos_lvt l=20n nfin=1        $ always-on gate: its delay stands in for Nr5
Nr8 rt vdd ri vss nmos_lvt l=20n nfin=1        $ same, n half
Nr9p phrb rt vdd vdd pmos_lvt l=20n nfin=3     $ complement output, same load as phr
Nr9n phrb rt vss vss nmos_lvt l=20n nfin=3     $ same
Nr10p phr phrb vdd vdd pmos_lvt l=30n nfin=1   $ weak cross-coupled pair: aligns phr, phrb
Nr10n phr phrb vss vss nmos_lvt l=30n nfin=1   $ same
Nr11p phrb phr vdd vdd pmos_lvt l=30n nfin=1   $ same
Nr11n phrb phr vss vss nmos_lvt l=30n nfin=1   $ same
Nr12p re phr vdd vdd pmos_lvt l=60n nfin=1     $ non-overlap delay: 3 x the minimum gate, slow
Nr12n re phr vss vss nmos_lvt l=60n nfin=1     $ same
Nr13p rd re vdd vdd pmos_lvt l=60n nfin=1      $ same; rd = phr delayed, to the other NOR
Nr13n rd re vss vss nmos_lvt l=60n nfin=1      $ same
Cw_rn1 rn1 vss {0.15f*wire}
Cw_ri ri vss {0.15f*wire}
Cw_ra ra vss {0.15f*wire}
Cw_rt rt vss {0.15f*wire}
Cw_re re vss {0.15f*wire}
Cw_rd rd vss {0.15f*wire}

* ------------------------------------------------ SW phase: phs = NOR(ref, phr delayed)
Ns0 sn0 tmo vdd vdd pmos_lvt l=20n nfin=3      $ NOR(tmo, ref, rd): three series p, three times the fins
Ns1 sn1 ref sn0 vdd pmos_lvt l=20n nfin=3      $ same
Ns2 si rd sn1 vdd pmos_lvt l=20n nfin=3        $ same
Ns3 si ref vss vss nmos_lvt l=20n nfin=1       $ same, parallel n
Ns4 si rd vss vss nmos_lvt l=20n nfin=1        $ same
Ns4t si tmo vss vss nmos_lvt l=20n nfin=1      $ same: the time-out ends the SW phase
Ns5p sa si vdd vdd pmos_lvt l=20n nfin=1       $ first inverter of the true output
Ns5n sa si vss vss nmos_lvt l=20n nfin=2       $ 2 fins: the output's rise matches the complement's
*                                                fall through the gate (skew 4.5 to 0.7 ps at ss)
Ns6p phs sa vdd vdd pmos_lvt l=20n nfin=3      $ drives dtlf's gates (3 fF), gm's window and wire
Ns6n phs sa vss vss nmos_lvt l=20n nfin=3      $ same
Ns7 st vss si vdd pmos_lvt l=20n nfin=1        $ always-on gate: its delay stands in for Ns5
Ns8 st vdd si vss nmos_lvt l=20n nfin=1        $ same, n half
Ns9p phsb st vdd vdd pmos_lvt l=20n nfin=3     $ complement output, same load as phs
Ns9n phsb st vss vss nmos_lvt l=20n nfin=3     $ same
Ns10p phs phsb vdd vdd pmos_lvt l=30n nfin=1   $ weak cross-coupled pair: aligns phs, phsb
Ns10n phs phsb vss vss nmos_lvt l=30n nfin=1   $ same
Ns11p phsb phs vdd vdd pmos_lvt l=30n nfin=1   $ same
Ns11n phsb phs vss vss nmos_lvt l=30n nfin=1   $ same
Ns12p se phs vdd vdd pmos_lvt l=60n nfin=1     $ non-overlap delay: 3 x the minimum gate, slow
Ns12n se phs vss vss nmos_lvt l=60n nfin=1     $ same
Ns13p sd se vdd vdd pmos_lvt l=60n nfin=1      $ same; sd = phs delayed, to the other NOR
Ns13n sd se vss vss nmos_lvt l=60n nfin=1      $ same
Cw_sn0 sn0 vss {0.15f*wire}
Cw_sn1 sn1 vss {0.15f*wire}
Cw_si si vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_st st vss {0.15f*wire}
Cw_se se vss {0.15f*wire}
Cw_sd sd vss {0.15f*wire}

* ------------------------------------------------ SW time-out: tmo rises about 1.5 ns after ref falls
Nt0p tin ref vdd vdd pmos_lvt l=20n nfin=1     $ own inverter: keeps the long device's gate off refb
Nt0n tin ref vss vss nmos_lvt l=20n nfin=1     $ same
Nt1p tc tin vdd vdd pmos_lvt l=20n nfin=3      $ resets tc to vdd within about 0.3 ns of ref rising
Nt1n tc tin vss vss nmos_lvt l=300n nfin=1     $ the timing device: discharges Ntc while ref is low
Ntc vss tc vss vss nmos_lvt l=100n nfin=180    $ inversion C: with Nt1n about 1.5 ns at tt
Nt2p tb tc vdd vdd pmos_lvt l=20n nfin=3       $ detector: high threshold (3:1), fires early on the
Nt2n tb tc vss vss nmos_lvt l=20n nfin=1       $ ramp, where the charge is mostly inversion charge
Nt3p tbb tb vdd vdd pmos_lvt l=20n nfin=1      $ restores the edge
Nt3n tbb tb vss vss nmos_lvt l=20n nfin=1      $ same
Nt4p tmo tbb vdd vdd pmos_lvt l=20n nfin=1     $ tmo: to the SW phase's NOR
Nt4n tmo tbb vss vss nmos_lvt l=20n nfin=1     $ same
Cw_tin tin vss {0.15f*wire}
Cw_tc tc vss {0.15f*wire}
Cw_tb tb vss {0.15f*wire}
Cw_tbb tbb vss {0.15f*wire}
Cw_tmo tmo vss {0.15f*wire}
.ends nonovl
