* nonovl: non-overlapping two-phase clock from the reference, for the switches of dtlf and
* the gm windows.
*
* Ports: vdd vss ref phr phrb phs phsb
*   phr   REF phase: a window of its own width W (about 2 ns) from a few gate delays after ref
*         rises, whatever ref's duty (design review R3-7): ref's fall is not used
*   phs   SW phase: from the non-overlap after the REF window ends until about 1.5 ns later
*         (design review DR15: a reference stuck low or high never leaves SW1 closed, so vprop
*         is never joined to vx for long); it also ends if ref rises first
*   phrb, phsb  complements, aligned with phr and phs for transmission gates
*
* Window (R3-7): Gm,NEG's and Gm,INT's windows, and with them R_eff = T / (T_REF Gm,NEG) and
* a = T_REF Gm,INT / C3, are the REF phase's width. Made as ref's high time, they followed
* the reference's duty (45 % duty: the ss bandwidth reached 13.15 MHz; 55 %: the ff bandwidth
* fell to 7.25 MHz and k1 to -0.37). Here ref's rising edge sets a latch (win) through a short
* pulse, and a timer of the same kind as the SW time-out's clears it W later; win stands
* where ref stood in the two phases' NORs. The timer is MOS devices only (a long NMOS
* discharging a MOS capacitor, a high-threshold detector), so R and C apart do not move it,
* and both phases' timers are like elements. A reference stuck high now gives one REF window,
* one SW phase after it and nothing more, so the windows close by themselves before lor's
* hold (design review R3-5's holdover, stopped high).
*
* Topology: the classic cross-coupled NOR pair. phr's NOR takes the inverted win and phs
* delayed; phs's NOR takes win, phr delayed and the time-out tmo. A phase can start only
* after the other has fallen at the output pin and that fall has crossed a delay of two
* long-gate inverters, so the non-overlap counts the output buffers too and holds whatever
* the load. The delay inverters set the gap from phr's fall to phs's rise: at least 30 ps
* at ff, where gates are fastest (bench/blk_pfd.py, nonovl_gap_ps).
* Each output pair is two inverters (true output) and an always-on transmission gate plus one
* inverter (complement), whose delays match, with a weak cross-coupled pair pulling them
* together.
*
* Time-out (DR15): while win is low a 1-fin NMOS of 300 nm gate discharges a 100 nm long NMOS
* capacitor from vdd, and a high-threshold detector (3 : 1) raises tmo about 1.5 ns after
* the window ends; a rising win resets the capacitor through a 3-fin PMOS within about 0.3 ns.
* The capacitor's inversion charge shrinks with the threshold where the driver weakens (ss,
* hot), which held the SW width at 1.40 to 1.58 ns over ss, tt, ff at 0.665 and 0.735 V and
* -40 and 125 C (bench/blk_pfd.py, phs_ns; a plain inverter chain spreads 1.8 : 1 over the
* same points). The share of C1 onto C2 settles in well under 100 ps, so the width need not
* be precise; if the time-out were ever slower than the rest of the cycle, the SW phase would
* simply end when ref rises.

.subckt nonovl vdd vss ref phr phrb phs phsb

Nq1p refb ref vdd vdd pmos_lvt l=20n nfin=1    $ input inverter: ref drives only this gate
Nq1n refb ref vss vss nmos_lvt l=20n nfin=1    $ same
Cw_refb refb vss {0.15f*wire}

* ------------------------------------------------ REF window: win = SR latch, set on ref's rise
Nk1p rk1 refb vdd vdd pmos_lvt l=40n nfin=1    $ three slow inverters: refk = ref delayed, the set
Nk1n rk1 refb vss vss nmos_lvt l=40n nfin=1    $ pulse's width (about 3 x 20 ps, enough to flip the latch)
Nk2p rk2 rk1 vdd vdd pmos_lvt l=40n nfin=1     $ same
Nk2n rk2 rk1 vss vss nmos_lvt l=40n nfin=1     $ same
Nk3p refk rk2 vdd vdd pmos_lvt l=40n nfin=1    $ same: refk has ref's polarity
Nk3n refk rk2 vss vss nmos_lvt l=40n nfin=1    $ same
Nsp1 spn refb vdd vdd pmos_lvt l=20n nfin=2    $ setp = NOR(refb, refk): ref risen, refk not yet
Nsp2 setp refk spn vdd pmos_lvt l=20n nfin=2   $ series p, twice the fins
Nsp3 setp refb vss vss nmos_lvt l=20n nfin=1   $ parallel n
Nsp4 setp refk vss vss nmos_lvt l=20n nfin=1   $ same
Nl1 ln1 rstw vdd vdd pmos_lvt l=20n nfin=2     $ win = NOR(rstw, winq): the latch's output side
Nl2 win winq ln1 vdd pmos_lvt l=20n nfin=2     $ series p, twice the fins
Nl3 win rstw vss vss nmos_lvt l=20n nfin=1     $ parallel n
Nl4 win winq vss vss nmos_lvt l=20n nfin=1     $ same
Nl5 ln2 setp vdd vdd pmos_lvt l=20n nfin=2     $ winq = NOR(setp, win): the latch's other side
Nl6 winq win ln2 vdd pmos_lvt l=20n nfin=2     $ series p, twice the fins
Nl7 winq setp vss vss nmos_lvt l=20n nfin=1    $ parallel n
Nl8 winq win vss vss nmos_lvt l=20n nfin=1     $ same
Nwb1p winb win vdd vdd pmos_lvt l=20n nfin=1   $ winb for phr's NOR, where refb stood
Nwb1n winb win vss vss nmos_lvt l=20n nfin=1   $ same
Nwc1p wt1 win vdd vdd pmos_lvt l=20n nfin=1    $ the window timer's own buffer of win (two
Nwc1n wt1 win vss vss nmos_lvt l=20n nfin=1    $ inverters), so the latch's node drives one gate more
Nwc2p wtg wt1 vdd vdd pmos_lvt l=20n nfin=1    $ same
Nwc2n wtg wt1 vss vss nmos_lvt l=20n nfin=1    $ same
* window timer: like the SW time-out below (the same devices but its capacitor), started by win
Nw1p tw wtg vdd vdd pmos_lvt l=20n nfin=3      $ resets tw to vdd within about 0.3 ns of win falling
Nw1n tw wtg vss vss nmos_lvt l=300n nfin=1     $ the timing device: discharges Nwc while win is high
Nwc vss tw vss vss nmos_lvt l=100n nfin=222    $ inversion C: with Nw1n a 1.9 ns window at tt
Nw2p twb tw vdd vdd pmos_lvt l=20n nfin=3      $ detector: high threshold (3:1), as the time-out's
Nw2n twb tw vss vss nmos_lvt l=20n nfin=1      $ same
Nw3p twbb twb vdd vdd pmos_lvt l=20n nfin=1    $ restores the edge
Nw3n twbb twb vss vss nmos_lvt l=20n nfin=1    $ same
Nw4p rstw twbb vdd vdd pmos_lvt l=20n nfin=1   $ rstw: clears the latch; falls again once tw is reset
Nw4n rstw twbb vss vss nmos_lvt l=20n nfin=1   $ same
Cw_rk1 rk1 vss {0.15f*wire}
Cw_rk2 rk2 vss {0.15f*wire}
Cw_refk refk vss {0.15f*wire}
Cw_spn spn vss {0.15f*wire}
Cw_setp setp vss {0.15f*wire}
Cw_ln1 ln1 vss {0.15f*wire}
Cw_ln2 ln2 vss {0.15f*wire}
Cw_win win vss {0.15f*wire}
Cw_winq winq vss {0.15f*wire}
Cw_winb winb vss {0.15f*wire}
Cw_wt1 wt1 vss {0.15f*wire}
Cw_wtg wtg vss {0.15f*wire}
Cw_tw tw vss {0.15f*wire}
Cw_twb twb vss {0.15f*wire}
Cw_twbb twbb vss {0.15f*wire}
Cw_rstw rstw vss {0.15f*wire}

* ------------------------------------------------ REF phase: phr = NOR(winb, phs delayed)
Nr1 rn1 winb vdd vdd pmos_lvt l=20n nfin=2     $ NOR(winb, sd): series p, twice the fins
Nr2 ri sd rn1 vdd pmos_lvt l=20n nfin=2        $ same
Nr3 ri winb vss vss nmos_lvt l=20n nfin=1      $ same, parallel n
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

* ------------------------------------------------ SW phase: phs = NOR(win, phr delayed, tmo)
Ns0 sn0 tmo vdd vdd pmos_lvt l=20n nfin=3      $ NOR(tmo, win, rd): three series p, three times the fins
Ns1 sn1 win sn0 vdd pmos_lvt l=20n nfin=3      $ same
Ns2 si rd sn1 vdd pmos_lvt l=20n nfin=3        $ same
Ns3 si win vss vss nmos_lvt l=20n nfin=1       $ same, parallel n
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

* ------------------------------------------------ SW time-out: tmo rises about 1.5 ns after the window ends
Nt0p tin win vdd vdd pmos_lvt l=20n nfin=1     $ own inverter: keeps the long device's gate off winb
Nt0n tin win vss vss nmos_lvt l=20n nfin=1     $ same
Nt1p tc tin vdd vdd pmos_lvt l=20n nfin=3      $ resets tc to vdd within about 0.3 ns of win rising
Nt1n tc tin vss vss nmos_lvt l=300n nfin=1     $ the timing device: discharges Ntc while win is low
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
