* pfd: tri-state phase-frequency detector of two dynamic (TSPC-style) flip-flops with an
* AND reset.
*
* Ports: vdd vss ref fb rstb up upb dn dnb refd
*   ref   250 MHz reference (raw); it enters through a delay of about 310 ps (design review
*         DR6: every pump pulse at lock then falls inside the REF phase of nonovl)
*   fb    divided clock from div
*   rstb  0 forces up = dn = 0 (through the reset node, so both flops are held cleared)
*   up    1 from the rising edge of refd until the reset that follows the rising edge of fb
*   dn    1 from the rising edge of fb until the reset that follows the rising edge of refd
*   upb, dnb  complements of up and dn, time-aligned with them for a current-steering pump
*   refd  the delayed reference, brought out for lockwin
*
* Topology.
* - Reference delay (design review L3): MOS devices only, no resistor. A rising ref turns on
*   the 1-fin NMOS Nd1n, which discharges the NMOS capacitor Ncap (gate on rc, 100 nm long)
*   from vdd; a detector inverter with a high threshold (3 : 1) fires while rc is still near
*   the top of its ramp. The two track each other: at ss or hot the driver is weaker, but
*   the capacitor's inversion charge shrinks with the higher threshold and the detector
*   fires earlier; at ff or cold both move the other way. A long capacitor (100 nm) makes
*   the channel charge, which moves with the threshold, the larger part against the fixed
*   overlap charge. Measured ref -> refd 305 to 325 ps over ss, tt, ff at 0.665 and
*   0.735 V and -40 and 125 C (bench/blk_pfd.py, run_delay; an inverter chain spreads
*   1.8 : 1 over the same points), and no R or C in the path, so R and C apart cannot move
*   it. It replaced 100 kohm against a MOS capacitor, which moved 330 to 240 ps with R and C
*   apart (design review L3).
* - Each flop: x is the arming node, high once its clock has been low after a reset
*   (N.1, N.2, N.3); y is pulled low by the clock's rising edge while x is high (N.5, N.6)
*   and pulled back high by the reset through x (N.4). A weak inverter from y's buffer
*   (N.7, N.8) keeps y static, so up or dn is held over missing edges far from lock, at 125 C.
* - Reset = NAND(delay(NAND(uy, dy)), rstb), from the first buffer of each flop so the pump
*   outputs are not loaded. The loop NAND, delay, NAND, x, y, buffer sets the pulse: UP and
*   DN pulses of 34.5 / 42.2 / 54.6 ps at zero error at ff / tt / ss, and 37.4 / 46.1 / 58.4 ps
*   with every wire load doubled (wire = 2), inside the 30 to 60 ps window (python3
*   bench/blk_pfd.py in design runs at wire 1 and 2, pfd_reset_ps), so both pumps turn fully
*   on and there is no dead zone. The loop's devices are four times their earlier size,
*   so that their own capacitance and not the wire sets each stage, and its delay
*   comes from an inverter into a MOS capacitor (Ndlc): with 1- and 2-fin devices the pulse
*   was 33.5 to 56 ps at wire = 1 and 41.6 to 74.8 ps at wire = 2 (docs/failures.md, pfd).
*   Off the corners: 37.0 to 52.0 ps at ss, tt and ff with 0.665 or 0.735 V and -40 or
*   125 C, wire = 1 and 2 (six design runs of bench/blk_pfd.py; docs/failures.md).
* - Outputs: upb = y through two inverters, up = y through an always-on transmission gate
*   and one inverter; the gate's delay stands in for the first inverter, and a weak
*   cross-coupled pair between up and upb pulls the last picoseconds of skew together.
*
* Simulation: the NMOS capacitor (drain, source and bulk on vss) and other off devices make
* the DC operating point of a deck with these models singular at internal nodes; decks
* start from zero (uic) with the supplies ramped, and a maximum step of 5 ps.
*
* Sizes are nfin = 1 or 2 at l = 20 nm unless a comment says why: the loads are one pump
* switch (about 1 fF), the lockwin input and 1 fF of wire.

.subckt pfd vdd vss ref fb rstb up upb dn dnb refd

* ---------------------------------------------------------------- reference delay
Nd1p rc ref vdd vdd pmos_lvt l=20n nfin=2      $ resets rc to vdd while ref is low (untimed edge)
Nd1n rc ref vss vss nmos_lvt l=40n nfin=1      $ the timing device: discharges Ncap on a rising ref
Ncap vss rc vss vss nmos_lvt l=100n nfin=130   $ inversion C: with Nd1n about 300 ps to refd at tt
Nd2p r2 rc vdd vdd pmos_lvt l=20n nfin=3       $ detector: high threshold (3:1), fires early on
Nd2n r2 rc vss vss nmos_lvt l=20n nfin=1       $ the ramp, where the charge is mostly inversion charge
Nd3p r3 r2 vdd vdd pmos_lvt l=20n nfin=1       $ restores the edge
Nd3n r3 r2 vss vss nmos_lvt l=20n nfin=1       $ same
Nd4p refd r3 vdd vdd pmos_lvt l=20n nfin=3     $ drives both up-side clock gates, lockwin and wire
Nd4n refd r3 vss vss nmos_lvt l=20n nfin=3     $ same
Cw_rc rc vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_r3 r3 vss {0.15f*wire}

* ---------------------------------------------------------------- up flop (clock refd)
Nu1 xu1 rst vdd vdd pmos_lvt l=20n nfin=1      $ arms x only while reset is low
Nu2 xu refd xu1 vdd pmos_lvt l=20n nfin=1      $ ... and the clock is low (after the previous edge)
Nu3 xu rst vss vss nmos_lvt l=20n nfin=4       $ reset clears x, which sets y through Nu4; 4 fins:
*                                                the reset loop's own load dominates its wire
Nu4 yu xu vdd vdd pmos_lvt l=20n nfin=8        $ restores y fast: this ends the up pulse (loop, x 4)
Nu5 yu refd yu2 vss nmos_lvt l=20n nfin=3      $ clock edge pulls y low (start of up); 3 fins
*                                                settle y within the short reset pulse
Nu6 yu2 xu vss vss nmos_lvt l=20n nfin=3       $ only when armed
Nu7 yu uy vdd vdd pmos_lvt l=40n nfin=1        $ weak keeper: long gate, loses to Nu5/Nu6
Nu8 yu uy vss vss nmos_lvt l=40n nfin=1        $ weak keeper: loses to Nu4
Nu9 uy yu vdd vdd pmos_lvt l=20n nfin=4        $ first buffer: keeper, reset NAND (loop, x 4)
Nu10 uy yu vss vss nmos_lvt l=20n nfin=4       $ same
Cw_xu1 xu1 vss {0.15f*wire}
Cw_xu xu vss {0.15f*wire}
Cw_yu yu vss {0.15f*wire}
Cw_yu2 yu2 vss {0.15f*wire}
Cw_uy uy vss {0.15f*wire}
* outputs: upb = y (two inverters), up = not y (gate + inverter)
Nu11 ua yu vdd vdd pmos_lvt l=20n nfin=1       $ first of the two inverters to upb
Nu12 ua yu vss vss nmos_lvt l=20n nfin=1       $ same
Nu13 upb ua vdd vdd pmos_lvt l=20n nfin=2      $ drives a pump switch and wire
Nu14 upb ua vss vss nmos_lvt l=20n nfin=2      $ same
Nu15 ut vss yu vdd pmos_lvt l=20n nfin=1       $ always-on gate: its delay stands in for Nu11/Nu12
Nu16 ut vdd yu vss nmos_lvt l=20n nfin=1       $ same, n half
Nu17 up ut vdd vdd pmos_lvt l=20n nfin=2       $ drives a pump switch, lockwin and wire
Nu18 up ut vss vss nmos_lvt l=20n nfin=2       $ same
Nu19 up upb vdd vdd pmos_lvt l=30n nfin=1      $ weak cross-coupled pair: aligns up with upb
Nu20 up upb vss vss nmos_lvt l=30n nfin=1      $ same
Nu21 upb up vdd vdd pmos_lvt l=30n nfin=1      $ same
Nu22 upb up vss vss nmos_lvt l=30n nfin=1      $ same
Cw_ua ua vss {0.15f*wire}
Cw_ut ut vss {0.15f*wire}

* ---------------------------------------------------------------- dn flop (clock fb)
Nn1 xd1 rst vdd vdd pmos_lvt l=20n nfin=1      $ arms x only while reset is low
Nn2 xd fb xd1 vdd pmos_lvt l=20n nfin=1        $ ... and the clock is low (after the previous edge)
Nn3 xd rst vss vss nmos_lvt l=20n nfin=4       $ reset clears x, which sets y through Nn4 (loop, x 4)
Nn4 yd xd vdd vdd pmos_lvt l=20n nfin=8        $ restores y fast: this ends the dn pulse (loop, x 4)
Nn5 yd fb yd2 vss nmos_lvt l=20n nfin=3        $ clock edge pulls y low (start of dn)
Nn6 yd2 xd vss vss nmos_lvt l=20n nfin=3       $ only when armed
Nn7 yd dy vdd vdd pmos_lvt l=40n nfin=1        $ weak keeper: long gate, loses to Nn5/Nn6
Nn8 yd dy vss vss nmos_lvt l=40n nfin=1        $ weak keeper: loses to Nn4
Nn9 dy yd vdd vdd pmos_lvt l=20n nfin=4        $ first buffer: keeper, reset NAND (loop, x 4)
Nn10 dy yd vss vss nmos_lvt l=20n nfin=4       $ same
Cw_xd1 xd1 vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_yd yd vss {0.15f*wire}
Cw_yd2 yd2 vss {0.15f*wire}
Cw_dy dy vss {0.15f*wire}
* outputs: dnb = y (two inverters), dn = not y (gate + inverter)
Nn11 da yd vdd vdd pmos_lvt l=20n nfin=1       $ first of the two inverters to dnb
Nn12 da yd vss vss nmos_lvt l=20n nfin=1       $ same
Nn13 dnb da vdd vdd pmos_lvt l=20n nfin=2      $ drives a pump switch and wire
Nn14 dnb da vss vss nmos_lvt l=20n nfin=2      $ same
Nn15 dt vss yd vdd pmos_lvt l=20n nfin=1       $ always-on gate: its delay stands in for Nn11/Nn12
Nn16 dt vdd yd vss nmos_lvt l=20n nfin=1       $ same, n half
Nn17 dn dt vdd vdd pmos_lvt l=20n nfin=2       $ drives a pump switch, lockwin and wire
Nn18 dn dt vss vss nmos_lvt l=20n nfin=2       $ same
Nn19 dn dnb vdd vdd pmos_lvt l=30n nfin=1      $ weak cross-coupled pair: aligns dn with dnb
Nn20 dn dnb vss vss nmos_lvt l=30n nfin=1      $ same
Nn21 dnb dn vdd vdd pmos_lvt l=30n nfin=1      $ same
Nn22 dnb dn vss vss nmos_lvt l=30n nfin=1      $ same
Cw_da da vss {0.15f*wire}
Cw_dt dt vss {0.15f*wire}

* ---------------------------------------------------------------- reset
* rst = NAND(delayed NAND(uy, dy), rstb): high when up and dn are both high, or when rstb is
* low. The delay stage and the loop's own delay give the pulse width (see the header).
Nr1 ra uy vdd vdd pmos_lvt l=20n nfin=4        $ NAND(uy, dy) (loop, x 4)
Nr2 ra dy vdd vdd pmos_lvt l=20n nfin=4        $ same
Nr3 ra uy ra1 vss nmos_lvt l=20n nfin=4        $ same
Nr4 ra1 dy vss vss nmos_lvt l=20n nfin=4       $ same
* the loop's delay stage: an inverter into a MOS capacitor, so the delay is set by devices and
* not by wire (0.3 fF of wire on rad1 at wire = 2 against about 2 fF of gate)
Ndl1p rad1 ra vdd vdd pmos_lvt l=20n nfin=2     $ charges Ndlc
Ndl1n rad1 ra vss vss nmos_lvt l=20n nfin=2     $ discharges Ndlc
Ndlc vss rad1 vss vss nmos_lvt l=100n nfin=34   $ gate capacitor: 34 fins set the pulse to 34 to 58 ps
*                                                 over ff and ss at wire = 1 and 2
Ndl2p rad rad1 vdd vdd pmos_lvt l=20n nfin=4    $ restores the edge into the 8-fin NAND
Ndl2n rad rad1 vss vss nmos_lvt l=20n nfin=4    $ same
Cw_rad1 rad1 vss {0.15f*wire}
Cw_rad rad vss {0.15f*wire}
Nr5 rst rad vdd vdd pmos_lvt l=20n nfin=8      $ NAND(rad, rstb): drives four gates of the flops
Nr6 rst rstb vdd vdd pmos_lvt l=20n nfin=8    $ same
Nr7 rst rad rr1 vss nmos_lvt l=20n nfin=8     $ same
Nr8 rr1 rstb vss vss nmos_lvt l=20n nfin=8    $ same
Cw_ra ra vss {0.15f*wire}
Cw_ra1 ra1 vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_rr1 rr1 vss {0.15f*wire}
.ends pfd
