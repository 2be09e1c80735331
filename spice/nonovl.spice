* nonovl: non-overlapping two-phase clock from the reference, for the switches of dtlf and
* the gm windows.
*
* Ports: vdd vss ref phr phrb phs phsb
*   phr   REF phase: high while ref is high, shortened at both ends by the non-overlap
*   phs   SW phase: high while ref is low, shortened the same way
*   phrb, phsb  complements, aligned with phr and phs for transmission gates
*
* Topology: the classic cross-coupled NOR pair. phr's NOR takes the inverted ref and phs
* delayed; phs's NOR takes ref and phr delayed. A phase can start only after the other has
* fallen at the output pin and that fall has crossed a delay of two long-gate inverters, so
* the non-overlap counts the output buffers too and holds whatever the load. The delay
* inverters set the gap: at least 30 ps at ff, where gates are fastest (measured 45 ps at ff,
* 62 at tt, 86 at ss with 3 fF loads, bench/blk_pfd.py). Each output pair is
* two inverters (true output) and an always-on transmission gate plus one inverter
* (complement), whose delays match, with a weak cross-coupled pair pulling them together.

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
Ns1 sn1 ref vdd vdd pmos_lvt l=20n nfin=2      $ NOR(ref, rd): series p, twice the fins
Ns2 si rd sn1 vdd pmos_lvt l=20n nfin=2        $ same
Ns3 si ref vss vss nmos_lvt l=20n nfin=1       $ same, parallel n
Ns4 si rd vss vss nmos_lvt l=20n nfin=1        $ same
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
Cw_sn1 sn1 vss {0.15f*wire}
Cw_si si vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_st st vss {0.15f*wire}
Cw_se se vss {0.15f*wire}
Cw_sd sd vss {0.15f*wire}
.ends nonovl
