* cp: single-ended current-steering charge pump with a log-spaced 4-bit current code.
*
* Ports (after vdd vss):
*   up upb dn dnb  PFD outputs, rail to rail, with their complements
*   c0..c3         current code (c3 MSB): I = I0 x 1.149^code, code 0..15
*   en             1 = pump on; 0 steers both currents away from vx
*   ibcp           unit current I0 (about 10 uA at tt) sourced by the bias leaf into the
*                  diode-connected NMOS here
*   vref           gm's reference (vdd/2); sensed by a gate only, never loaded
*   vx             pump output, held by C1 in dtlf
*
* Topology and reasons:
* - Code: two cascaded switched mirrors give I2 = I0 x (8/7)^c0 (4/3)^c1 (7/4)^c2 3^c3 / 12.
*   c0 removes one of eight diode legs at ibcp (8/7), c1 adds a fourth output leg (4/3),
*   c2 removes three of seven PMOS diode legs (7/4), c3 adds two PMOS output legs (3).
*   Every step is 1.149 within -2.1 %..+1.5 % by ratio (worst 9/8 between codes 7 and 8).
*   Every leg has its own series switch (a dummy one where always on) so the legs match.
* - DN is 12 units of the N2 diode (I = 12 x I2), so the intermediate currents stay small.
*   12 (not the 14 of the bare fin ratio) because the mirrors' drain-voltage offsets add
*   about +16 % at tt: measured 11.6 uA at code 0 with 14 units.
* - UP is not a mirror: its gate pg is set by a replica loop (OTA, a 1/12 replica of the
*   UP and DN branches with their on-switches) that holds the replica node r at vx, so the
*   replica PMOS carries the replica NMOS current at the same drain voltages as the main
*   branches. UP then equals DN at any vx. A cascode does not fit: at ss (0.665 V) and
*   vx = vdd/2 + 0.1 V only 0.23 V is left above vx, and a 40 nm device changes its
*   current by about 6 % per 0.2 V of drain voltage, three times the match budget.
* - The current that is not sent to vx goes to dmp, a buffered copy of vref made here by a
*   unity-gain OTA with a hold capacitor (off current never enters the vref port).
*   The OTA gives only +-2 uA: at lock UP and DN both dump between pulses and cancel, but
*   during a one-sided pulse the other branch's off current has no partner (design review
*   L2): at code 15 a pulse of 3.5 ns pulled dmp to 0.0 or 0.7 V, and when the branch later
*   switched to vx its drain node shared that offset with vx, so the charge of pull-in's
*   pulses departed 2.5 to 3 % from Icp x width (bench/blk_cp.py, cp_q_err_pct).
*   Dump balance: while UP pulses into vx a copy of the UP source (same gate, size and
*   switch) sources into dmp, and while DN pulses a copy of the DN source sinks from it, so
*   dmp sees UP - DN at every state and holds within 8 mV (the copies conduct only during
*   one-sided pulses: no idle power). Their gates hang on pg and ng through 100 ns RC
*   filters: the copies' drains swing about vdd/2 as they switch, and on ng directly that
*   kick (2 mV) moved DN's charge by 2 %. Charge within 0.3 / 0.8 / 0.3 % of Icp x width
*   at tt / ss / ff (0.4 to 0.9 % at three points off the corners) for UP-only and DN-only
*   pulses of 0.5 to 3.5 ns at codes 0, 9 and 15 (bench/blk_cp.py, cp_q_err_pct).
* - en gates the steering logic (NAND/NOR), so en = 0 steers both currents to dmp.
* Mirrors use L = 40 nm (output conductance is no better beyond), in weak-to-moderate
* inversion (below 2 uA per fin) so they stay saturated with about 0.15 V of drain voltage.
*
.subckt cp vdd vss up upb dn dnb c0 c1 c2 c3 en ibcp vref vx

* ---- code inverters and steering logic (lvt, l = 20 nm, 2 fins: drives a 12-fin switch in ~10 ps)
Nic0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code inverter, minimum
Nic0n c0b c0 vss vss nmos_lvt l=20n nfin=1 $ static code inverter, minimum
Nic3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code inverter, minimum
Nic3n c3b c3 vss vss nmos_lvt l=20n nfin=1 $ static code inverter, minimum
Niep enb en vdd vdd pmos_lvt l=20n nfin=1 $ static enable inverter, minimum
Nien enb en vss vss nmos_lvt l=20n nfin=1 $ static enable inverter, minimum
* g_upvx = NAND(up, en): low turns on the UP switch to vx
Nuv1p g_upvx up vdd vdd pmos_lvt l=20n nfin=2 $ pull-up half of NAND, sized to drive 12 fins
Nuv2p g_upvx en vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up on en
Nuv1n g_upvx up uvs vss nmos_lvt l=20n nfin=3 $ series stack, 3 fins balance the 2-fin pull-up
Nuv2n uvs en vss vss nmos_lvt l=20n nfin=3 $ series stack on en
* g_updmp = NOR(upb, enb): high turns off the UP dump switch while UP is on
Nud1p uds upb vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up stack, 3 fins for speed
Nud2p g_updmp enb uds vdd pmos_lvt l=20n nfin=3 $ series pull-up stack on enb
Nud1n g_updmp upb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Nud2n g_updmp enb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down on enb
* g_dnvx = NOR(dnb, enb): high turns on the DN switch to vx
Ndv1p dvs dnb vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up stack, 3 fins for speed
Ndv2p g_dnvx enb dvs vdd pmos_lvt l=20n nfin=3 $ series pull-up stack on enb
Ndv1n g_dnvx dnb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Ndv2n g_dnvx enb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down on enb
* g_dndmp = NAND(dn, en): low turns off the DN dump switch while DN is on
Ndd1p g_dndmp dn vdd vdd pmos_lvt l=20n nfin=2 $ pull-up half of NAND
Ndd2p g_dndmp en vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up on en
Ndd1n g_dndmp dn dds vss nmos_lvt l=20n nfin=3 $ series stack
Ndd2n dds en vss vss nmos_lvt l=20n nfin=3 $ series stack on en

* ---- stage 1: ibcp diode (8 legs of 3 fins, one removed by c0) into 3 or 4 legs of 2 fins
Nd0a d0a ibcp vss vss nmos_lvt l=40n nfin=21 $ 7 always-on diode legs of 3 fins: 0.42 uA/fin at tt
Nd0b d0b ibcp vss vss nmos_lvt l=40n nfin=3 $ eighth diode leg, removed by c0 (x 8/7)
Ns0a ibcp vdd d0a vss nmos_lvt l=20n nfin=7 $ dummy switch, 1 fin per leg like Ns0b
Ns0b ibcp c0b d0b vss nmos_lvt l=20n nfin=1 $ leg switch, off when c0 = 1
Nm1a d1a ibcp vss vss nmos_lvt l=40n nfin=6 $ 3 output legs of 2 fins: I1 = I0 x 6/24 at code 0
Nm1b d1b ibcp vss vss nmos_lvt l=40n nfin=2 $ fourth output leg, added by c1 (x 4/3)
Ns1a p1 vdd d1a vss nmos_lvt l=20n nfin=3 $ dummy switch, 1 fin per leg
Ns1b p1 c1 d1b vss nmos_lvt l=20n nfin=1 $ leg switch, on when c1 = 1
* ---- stage 2: PMOS diode p1 (7 legs of 1 fin, three removed by c2) into 1 or 3 legs of 2 fins
Np1a e1a p1 vdd vdd pmos_lvt l=40n nfin=4 $ 4 always-on diode legs: I1 <= 3.8 uA, below 1 uA/fin
Np1b e1b p1 vdd vdd pmos_lvt l=40n nfin=3 $ 3 diode legs removed by c2 (x 7/4)
Nt1a p1 vss e1a vdd pmos_lvt l=20n nfin=4 $ dummy switch, 1 fin per leg
Nt1b p1 c2 e1b vdd pmos_lvt l=20n nfin=3 $ leg switches, on when c2 = 0
Np2a e2a p1 vdd vdd pmos_lvt l=40n nfin=2 $ 1 output leg of 2 fins: I2 = I1 x 2/7 at c2 = c3 = 0
Np2b e2b p1 vdd vdd pmos_lvt l=40n nfin=4 $ 2 more output legs, added by c3 (x 3)
Nt2a ng vss e2a vdd pmos_lvt l=20n nfin=2 $ dummy switch, 1 fin per leg
Nt2b ng c3b e2b vdd pmos_lvt l=20n nfin=4 $ leg switches, on when c3 = 1
* ---- stage 3: N2 diode (3 fins) and the DN array (12 units of 3 fins): I = 12 x I2
Nn2 d2 ng vss vss nmos_lvt l=40n nfin=3 $ unit of the DN array, 0.24..1.9 uA/fin over the code
Ns2 ng vdd d2 vss nmos_lvt l=20n nfin=1 $ dummy of the DN steering switch (1 fin per unit)
Cng ng vss {100f*cscale} $ holds ng against the DN switches' gate coupling
Ndn xn ng vss vss nmos_lvt l=40n nfin=36 $ DN source: 12 units of 3 fins, up to 80 uA
Nsnv vx g_dnvx xn vss nmos_lvt l=20n nfin=12 $ DN steering to vx, 1 fin per unit: < 30 mV drop
Nsnd dmp g_dndmp xn vss nmos_lvt l=20n nfin=12 $ DN steering to dmp, same as the vx side
* ---- UP array and the replica branch that sets its gate
Nup xp pg vdd vdd pmos_lvt l=40n nfin=48 $ UP source: 12 units of 4 fins (PMOS weaker), up to 80 uA
Nspv vx g_upvx xp vdd pmos_lvt l=20n nfin=12 $ UP steering to vx, 1 fin per unit
Nspd dmp g_updmp xp vdd pmos_lvt l=20n nfin=12 $ UP steering to dmp, same as the vx side
Nrp rp pg vdd vdd pmos_lvt l=40n nfin=4 $ replica UP unit (1/12)
Nsrp r vss rp vdd pmos_lvt l=20n nfin=1 $ replica of the on UP switch (1/12)
Nrn rn ng vss vss nmos_lvt l=40n nfin=3 $ replica DN unit (1/12)
Nsrn r vdd rn vss nmos_lvt l=20n nfin=1 $ replica of the on DN switch (1/12)
* match OTA: holds r at vx by moving pg; output rises with r (less UP current)
Nma md r mt vss nmos_slvt l=40n nfin=2 $ slvt pair: works down to vx = 0.23 V at ss
Nmb pg vx mt vss nmos_slvt l=40n nfin=2 $ inverting input on vx, output side
Nml1 md md vdd vdd pmos_lvt l=40n nfin=2 $ mirror load, diode
Nml2 pg md vdd vdd pmos_lvt l=40n nfin=2 $ mirror load, output
Nmt mt ibcp vss vss nmos_lvt l=40n nfin=5 $ tail 5/24 of I0, about 2 uA
Cpg pg vdd {500f*cscale} $ dominant pole of the replica loop (r node pole is above 30 MHz)
* ---- dump node: buffered copy of vref (unity-gain OTA follower with a hold capacitor)
Nba bd vref bt vss nmos_slvt l=40n nfin=2 $ non-inverting input on vref (gate only)
Nbb dmp dmp bt vss nmos_slvt l=40n nfin=2 $ inverting input tied to the output
Nbl1 bd bd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load, diode
Nbl2 dmp bd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load, output
Nbt bt ibcp vss vss nmos_lvt l=40n nfin=5 $ tail about 2 uA; idle dump current is UP - DN only
Cdmp dmp vss {200f*cscale} $ holds dmp through a pump pulse (40 uA x 100 ps = 20 mV)
* ---- dump balance (design review L2): while one branch pulses into vx, a copy of that
*      branch's source carries the other branch's off current, so dmp sees UP - DN only
* g_us = NAND(up, en): low turns on the UP copy (a second gate keeps the vx switch's edges)
Nus1p g_us up vdd vdd pmos_lvt l=20n nfin=2 $ pull-up half of NAND
Nus2p g_us en vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up on en
Nus1n g_us up uss vss nmos_lvt l=20n nfin=3 $ series stack
Nus2n uss en vss vss nmos_lvt l=20n nfin=3 $ series stack on en
* g_ds = NOR(dnb, enb): high turns on the DN copy
Nds1p dss dnb vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up stack
Nds2p g_ds enb dss vdd pmos_lvt l=20n nfin=3 $ series pull-up stack on enb
Nds1n g_ds dnb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Nds2n g_ds enb vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down on enb
* dummy inputs: the two gates above load up and dnb; the same devices on upb and dn keep the
* PFD's complements balanced (without them the PFD's complement skew rose from 1.1 to 2.0 ps)
Nxu1p vdd upb vdd vdd pmos_lvt l=20n nfin=3 $ as Nds1p, on upb
Nxu1n vss upb vss vss nmos_lvt l=20n nfin=2 $ as Nds1n, on upb
Nxd1p vdd dn vdd vdd pmos_lvt l=20n nfin=2 $ as Nus1p, on dn
Nxd1n vss dn vss vss nmos_lvt l=20n nfin=3 $ as Nus1n, on dn
Rpgc pg pgc {250k*rscale} $ the copies' gates hang on pg and ng through 100 ns filters, so the kick
Cpgc pgc vdd {400f*cscale} $ of a copy's drain (about vdd/2 at each switching) lands on 400 fF, not on
Rngc ng ngc {250k*rscale} $ pg and ng (on ng directly 2 mV of kick moved DN's charge by 2 %); dmp
Cngc ngc vss {400f*cscale} $ then holds within 8 mV at tt through 3.5 ns pulses at code 15
Nupc xus pgc vdd vdd pmos_lvt l=40n nfin=48 $ UP copy: same size as Nup, sources DN's off current
Nsus dmp g_us xus vdd pmos_lvt l=20n nfin=12 $ its switch into dmp, as Nspv is into vx
Ndnc xds ngc vss vss nmos_lvt l=40n nfin=36 $ DN copy: same size as Ndn, sinks UP's off current
Nsds dmp g_ds xds vss nmos_lvt l=20n nfin=12 $ its switch from dmp, as Nsnv is from vx

* ---- wire loads on every internal net
Cw_c0b c0b vss {0.15f*wire}
Cw_c3b c3b vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_g_upvx g_upvx vss {0.15f*wire}
Cw_g_updmp g_updmp vss {0.15f*wire}
Cw_g_dnvx g_dnvx vss {0.15f*wire}
Cw_g_dndmp g_dndmp vss {0.15f*wire}
Cw_uvs uvs vss {0.15f*wire}
Cw_uds uds vss {0.15f*wire}
Cw_dvs dvs vss {0.15f*wire}
Cw_dds dds vss {0.15f*wire}
Cw_d0a d0a vss {0.15f*wire}
Cw_d0b d0b vss {0.15f*wire}
Cw_d1a d1a vss {0.15f*wire}
Cw_d1b d1b vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_e1a e1a vss {0.15f*wire}
Cw_e1b e1b vss {0.15f*wire}
Cw_e2a e2a vss {0.15f*wire}
Cw_e2b e2b vss {0.15f*wire}
Cw_ng ng vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_xn xn vss {0.15f*wire}
Cw_xp xp vss {0.15f*wire}
Cw_pg pg vss {0.15f*wire}
Cw_rp rp vss {0.15f*wire}
Cw_rn rn vss {0.15f*wire}
Cw_r r vss {0.15f*wire}
Cw_md md vss {0.15f*wire}
Cw_mt mt vss {0.15f*wire}
Cw_bd bd vss {0.15f*wire}
Cw_bt bt vss {0.15f*wire}
Cw_dmp dmp vss {0.15f*wire}
Cw_g_us g_us vss {0.15f*wire}
Cw_g_ds g_ds vss {0.15f*wire}
Cw_uss uss vss {0.15f*wire}
Cw_dss dss vss {0.15f*wire}
Cw_xus xus vss {0.15f*wire}
Cw_pgc pgc vss {0.15f*wire}
Cw_ngc ngc vss {0.15f*wire}
Cw_xds xds vss {0.15f*wire}
.ends cp
