* lockwin: phase window of the lock detector (design review DR5).
*
* Ports: vdd vss ref fb up dn early late
*   ref    pfd's refd, the delayed reference that clocks the up flop of the PFD (second
*          review, case 1: clocking from the raw ref, 300 ps earlier, would sample before
*          a late fb's up pulse has begun)
*   fb     divided clock
*   up, dn the PFD outputs
*   late   up sampled about 340 ps after ref rises: 1 when fb lags ref by more than the
*          window, about 255 ps
*   early  dn sampled about 340 ps after fb rises: 1 when fb leads by more than the window
*   Each flag is held (static) until its next sample.
*
* Window. UP rises about 40 ps after ref (the PFD's clock-to-output) and falls about 40 ps
* (up to 60 at ss) after fb, so it is still high at the sample when fb lags by more than the
* sample delay less about 85 ps. A sample 250 ps after ref would put that threshold near
* 165 ps, too close to the 150 ps case that must pass; at about 340 ps it sits at 233 to
* 278 ps over ss, tt, ff at 0.665 and 0.735 V and -40 and 125 C (bench/blk_pfd.py,
* lockwin_window_ps), inside the 190 to 330 ps the design needs: at least twice the worst
* static phase error (about 95 ps) and a flag at 400 ps.
*
* Topology. Each side is a delay of about 340 ps and a static master-slave flip-flop.
* - The delay is MOS devices only (design review L3), the same cell as pfd's reference
*   delay: the rising clock edge turns on a 1-fin NMOS (l = 40 nm) that discharges a
*   100 nm long NMOS capacitor from vdd, and a high-threshold detector (3 : 1) fires early
*   on the ramp. The driver weakens at ss and when hot while the capacitor's inversion
*   charge shrinks with the threshold and the detector fires sooner, so the sample point
*   moves only a few percent over process, supply and temperature, and no R or C is in the
*   path. The first cut, 100 kohm against a MOS capacitor, fell from about 250 to 150 ps of
*   window with R and C apart at one process corner and flagged the 150 ps case.
*   At zero error both pulses last only the PFD reset (33 to 57 ps), far inside the window.
* - The flop is two transmission-gate latches with clocked feedback inverters (16 devices),
*   static, so each flag holds for the whole 4 ns reference cycle at 125 C. A first cut with
*   always-on weak keepers stuck at 1: the slave's keeper outpulled the gate and the master
*   inverter in series.
*   Master transparent while the delayed clock is low, slave while it is high.

.subckt lockwin vdd vss ref fb up dn early late

* ------------------------------------------------ late: up sampled 340 ps after ref rises
Nl1p lc ref vdd vdd pmos_lvt l=20n nfin=2      $ resets lc to vdd while ref is low (untimed edge)
Nl1n lc ref vss vss nmos_lvt l=40n nfin=1      $ the timing device: discharges Nlc on a rising ref
Nlc vss lc vss vss nmos_lvt l=100n nfin=140    $ inversion C: with Nl1n about 340 ps to the sample at tt
Nl2p lb lc vdd vdd pmos_lvt l=20n nfin=3      $ detector: high threshold (3:1), fires early on the
Nl2n lb lc vss vss nmos_lvt l=20n nfin=1      $ ramp, where the charge is mostly inversion charge
Nl3p lkb lb vdd vdd pmos_lvt l=20n nfin=1      $ inverted sample clock (falls at the sample)
Nl3n lkb lb vss vss nmos_lvt l=20n nfin=1      $ same
Nl4p lk lkb vdd vdd pmos_lvt l=20n nfin=1      $ sample clock (rises at the sample)
Nl4n lk lkb vss vss nmos_lvt l=20n nfin=1      $ same
* master latch, transparent while lk = 0: lm follows up
Nl5 lm lk up vdd pmos_lvt l=20n nfin=1         $ transmission gate, p half (up: strong driver)
Nl6 lm lkb up vss nmos_lvt l=20n nfin=1        $ same, n half
Nl7p lmb lm vdd vdd pmos_lvt l=20n nfin=1      $ master inverter
Nl7n lmb lm vss vss nmos_lvt l=20n nfin=1      $ same
Nl8p lf1 lmb vdd vdd pmos_lvt l=20n nfin=1      $ clocked feedback: holds lm while lk = 1
Nl8q lm lkb lf1 vdd pmos_lvt l=20n nfin=1      $ same (off while the master is open)
Nl8m lm lk lf2 vss nmos_lvt l=20n nfin=1       $ same
Nl8n lf2 lmb vss vss nmos_lvt l=20n nfin=1      $ same
* slave latch, transparent while lk = 1: late = up as sampled
Nl9 ls lkb lmb vdd pmos_lvt l=20n nfin=1       $ transmission gate, p half
Nl10 ls lk lmb vss nmos_lvt l=20n nfin=1       $ same, n half
Nl11p late ls vdd vdd pmos_lvt l=20n nfin=2    $ output: flag wire and ctrl's synchroniser
Nl11n late ls vss vss nmos_lvt l=20n nfin=2    $ same
Nl12p lf3 late vdd vdd pmos_lvt l=20n nfin=1     $ clocked feedback: holds ls while lk = 0,
Nl12q ls lk lf3 vdd pmos_lvt l=20n nfin=1      $ i.e. the flag until the next sample
Nl12m ls lkb lf4 vss nmos_lvt l=20n nfin=1     $ same
Nl12n lf4 late vss vss nmos_lvt l=20n nfin=1     $ same
Cw_lc lc vss {0.15f*wire}
Cw_lb lb vss {0.15f*wire}
Cw_lkb lkb vss {0.15f*wire}
Cw_lk lk vss {0.15f*wire}
Cw_lm lm vss {0.15f*wire}
Cw_lmb lmb vss {0.15f*wire}
Cw_ls ls vss {0.15f*wire}
Cw_lf1 lf1 vss {0.15f*wire}
Cw_lf2 lf2 vss {0.15f*wire}
Cw_lf3 lf3 vss {0.15f*wire}
Cw_lf4 lf4 vss {0.15f*wire}

* ------------------------------------------------ early: dn sampled 340 ps after fb rises
Ne1p ec fb vdd vdd pmos_lvt l=20n nfin=2      $ resets ec to vdd while fb is low (untimed edge)
Ne1n ec fb vss vss nmos_lvt l=40n nfin=1      $ the timing device: discharges Nec on a rising fb
Nec vss ec vss vss nmos_lvt l=100n nfin=140    $ inversion C: with Ne1n about 340 ps to the sample at tt
Ne2p eb ec vdd vdd pmos_lvt l=20n nfin=3      $ detector: high threshold (3:1), fires early on the
Ne2n eb ec vss vss nmos_lvt l=20n nfin=1      $ ramp, where the charge is mostly inversion charge
Ne3p ekb eb vdd vdd pmos_lvt l=20n nfin=1      $ inverted sample clock (falls at the sample)
Ne3n ekb eb vss vss nmos_lvt l=20n nfin=1      $ same
Ne4p ek ekb vdd vdd pmos_lvt l=20n nfin=1      $ sample clock (rises at the sample)
Ne4n ek ekb vss vss nmos_lvt l=20n nfin=1      $ same
* master latch, transparent while ek = 0: em follows dn
Ne5 em ek dn vdd pmos_lvt l=20n nfin=1         $ transmission gate, p half (dn: strong driver)
Ne6 em ekb dn vss nmos_lvt l=20n nfin=1        $ same, n half
Ne7p emb em vdd vdd pmos_lvt l=20n nfin=1      $ master inverter
Ne7n emb em vss vss nmos_lvt l=20n nfin=1      $ same
Ne8p ef1 emb vdd vdd pmos_lvt l=20n nfin=1      $ clocked feedback: holds em while ek = 1
Ne8q em ekb ef1 vdd pmos_lvt l=20n nfin=1      $ same (off while the master is open)
Ne8m em ek ef2 vss nmos_lvt l=20n nfin=1       $ same
Ne8n ef2 emb vss vss nmos_lvt l=20n nfin=1      $ same
* slave latch, transparent while ek = 1: early = dn as sampled
Ne9 es ekb emb vdd pmos_lvt l=20n nfin=1       $ transmission gate, p half
Ne10 es ek emb vss nmos_lvt l=20n nfin=1       $ same, n half
Ne11p early es vdd vdd pmos_lvt l=20n nfin=2   $ output: flag wire and ctrl's synchroniser
Ne11n early es vss vss nmos_lvt l=20n nfin=2   $ same
Ne12p ef3 early vdd vdd pmos_lvt l=20n nfin=1     $ clocked feedback: holds es while ek = 0,
Ne12q es ek ef3 vdd pmos_lvt l=20n nfin=1      $ i.e. the flag until the next sample
Ne12m es ekb ef4 vss nmos_lvt l=20n nfin=1     $ same
Ne12n ef4 early vss vss nmos_lvt l=20n nfin=1     $ same
Cw_ec ec vss {0.15f*wire}
Cw_eb eb vss {0.15f*wire}
Cw_ekb ekb vss {0.15f*wire}
Cw_ek ek vss {0.15f*wire}
Cw_em em vss {0.15f*wire}
Cw_emb emb vss {0.15f*wire}
Cw_es es vss {0.15f*wire}
Cw_ef1 ef1 vss {0.15f*wire}
Cw_ef2 ef2 vss {0.15f*wire}
Cw_ef3 ef3 vss {0.15f*wire}
Cw_ef4 ef4 vss {0.15f*wire}
.ends lockwin
