* dtlf: charge-based discrete-time loop filter (C1, C2, C3, the share switch and preset).
*
* Ports (after vdd vss):
*   vx             pump and Gm,NEG node, held by C1 = 227 fF
*   vprop          proportional control to the ring, held by C2 = 23 fF
*   vint           integral control to the ring, held by C3 = 4.5 pF
*   phr phrb       REF phase and its complement (unused here: gm windows itself; kept for
*                  the port contract)
*   phs phsb       SW phase and its complement
*   hold           1 keeps SW1 open (and gm's windows shut, in gm)
*   preset         1 ties vint to the level vsel picks and vprop, vx to vref
*   vsel0 vsel1    preset level of vint: 00 vmid, 01 vlo, 10 vhi, 11 vmid
*   vlo vmid vhi   the bias ladder's levels (unused here since the preset has its own ladder,
*                  below; kept for the port contract)
*   vref           gm's reference (vdd/2)
*
* Topology and reasons:
* - SW1 is a T-switch of single-fin slvt transmission gates, vx to node sm to vprop, on
*   during phs while hold = 0; while it is open a third gate ties sm to vref (design review
*   R3-5). Near mid-rail at 0.665 V an lvt gate has about 0.1 V of overdrive, slvt twice
*   that. The share needs R x C1C2/(C1+C2), about 21 fF, well under the 1.5 ns SW phase: a
*   3-fin gate and a 2-fin gate in series have 0.83 times the resistance of the single 1-fin
*   gate that SW1 was (the gates' order, below, is set by their charge). The
*   tie is for a lost reference: the pump's DN latches and pulls vx to ground some 70 ns
*   before the logic's lor stops it, and a single open gate then had 0.35 V across it with
*   its NMOS at zero gate-source voltage: about 1 nA at tt and 20 nA at ss, 125 C, onto
*   C2, which moved vprop -62 mV at tt and -267 mV at ss over a 2 us hold (bench/decks/
*   hold.sp with vx at 0 V, a design run at commit b1f76dc). With sm at vref the gate on
*   vprop sees only vprop - vref, and its devices' gates sit a quarter of the supply or
*   more beyond their sources. sm's own 0.5 fF is tied to vref each cycle and shared in
*   the SW phase, 0.2 % of C1 + C2.
* - Preset gates for vx and vprop are single-fin slvt transmission gates (they hang on C1
*   and C2 all the time, so their off-state charge and capacitance stay small).
* - vint's preset (design review R3-4) comes from a ladder of its own, 7 kohm (a tenth of
*   the bias ladder's 70 kohm) in the bias ladder's ratios (taps plo, pmid, phi at 5/14,
*   7/14, 9/14 of vdd), on while preset is high: 100 uA, 70 uW at tt, only in the logic's
*   BIAS, SEARCH, TRIM and OPEN states. Its end switches are ten times the bias ladder's
*   (NLP 12 fins, NLN 10) at ten times the current, so their drops are the same share of
*   the supply and vhi - vlo is the same step in both ladders, the step bias's replica
*   gives the pump (design review DR4). Across each end switch 80 kohm keep the ladder at
*   mid-rail while it is off (4 uA, 3 uW): the level gates to vint then see at most vint's
*   span against mid-rail with their gates beyond their sources, so vint holds through a
*   lost reference; a floating ladder would sit near a rail, where the open gates leak nA.
*   The level gates are rvt transmission gates of 8, 24 and 13 fins (about 1.8, 0.85 and
*   1.8 kohm at ss, 125 C; at ss, 0.665 V, -40 C, off the corners, the mid gate of 12 fins
*   left vint 0.97 mV from vmid after vhi's 32 cycles, 0.11 mV at 24 fins: blk_preset at that
*   point, design runs at commit 5e46fc1): with the ladder's 2.1 kohm at ss the preset
*   settles C3 with a time constant of about 21 ns at ss (with 12 mid fins), against the bias ladder's 16 kohm and a 2-fin lvt gate
*   before (tau 72 / 104 / 46 ns at tt / ss / ff before the gate's own resistance, design
*   review R3-4). rvt: an open gate leaks onto C3 through a lost reference, most where vint
*   nears a rail (its P half's gate then sits only vdd - vint above its source); per fin at
*   ss, 125 C, with vint at 0.55 V, rvt leaks 30 pA for 23 kohm on, lvt 162 pA for 14
*   kohm and slvt 952 pA for 9.3 kohm (device runs of one fin, a design run), so rvt leaks
*   the least for the resistance it needs. Measured (blocks at tt / ss / ff, commit 411576c,
*   bench/blk_preset.py, vsel stepped vmid, vlo, vhi, vmid for 32 cycles each with gm's
*   outint on vint): time constant 14.0 / 18.4 / 8.5 ns; vint's greatest distance from its
*   level at a count start 0.005 / 0.16 / 0.000 mV; from 0 V at power-up (supply ramped over
*   100 ns) 0.000 / 0.000 / 0.000 mV at the end of the 64-cycle bias wait, where vref is
*   still 0.8 / 4.7 / 0.03 mV from its final value. vint's drift through a 2 us stop of
*   the reference: bench/blk_hold.py.
* - The decode is static CMOS (NAND3 and inverters), minimum size: it changes only at
*   start-up and in the trim; the SW1 drive is a NOR(phsb, hold) and an inverter, 1-fin, so
*   both gate edges of SW1 are one gate delay apart at most.
*
.subckt dtlf vdd vss vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref

* ---- capacitors of the filter
C1 vx vss {227f*cscale} $ C1: pump and Gm,NEG charge, ten times C2
C2 vprop vss {23f*cscale} $ C2: holds vprop between shares
C3 vint vss {4.5p*cscale} $ C3: integral path, a = T_REF Gm,INT / C3. 4.5 pF: the type-2 tail after a phase step goes as f_z^2 and the phase error when tracking a frequency ramp as 1 / f_z. 6 pF was chosen on a read over the first REF phase after the preset, which carries gm's start-up transient and gave a 41 % high (0.00323 against 0.00229 at tt over the later phases, model_error attempt 1); on the true a the logic bench's L4 ramp lost lock at 151 of the 347 MHz vint can take with 6 pF, at 195 with 5.5, at 348 with 5 and at 414 with 4.5 pF (model with a and vint's offset scaled from the tt fit, a design run at commit a1f2db0). With 4 pF on the old read the tail left 150 ppm 100 to 200 ns after a 200 ps step at tt (make model at commit 30ed25f, before the loop bench's start clamps and settled start); 2 pF gave f_z = f_c / 3 and 1.9 dB of peaking (DR10 asks f_z <= f_c / 5)

* ---- SW1 drive: swn = phs AND NOT hold = NOR(phsb, hold); swp its complement
Nsw1p swa phsb vdd vdd pmos_lvt l=20n nfin=1 $ NOR series pull-up, minimum
Nsw2p swn hold swa vdd pmos_lvt l=20n nfin=1 $ NOR series pull-up, minimum
Nsw1n swn phsb vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down, minimum
Nsw2n swn hold vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down, minimum
Nswip swp swn vdd vdd pmos_lvt l=20n nfin=1 $ complement for the PMOS half, minimum
Nswin swp swn vss vss nmos_lvt l=20n nfin=1 $ complement for the PMOS half, minimum
* ---- SW1: C1 onto C2 in the SW phase, a T-switch with its middle sm tied to vref while open.
*      The vx side is driven two gate delays later than the vprop side (swnd, swpd), so
*      when SW1 opens the vprop side is off first and the vx side's channel charge goes to
*      C1 and sm, not C2: with both sides of 2 fins driven together each opening kicked
*      vprop by -0.46 mV at tt (the single 1-fin gate before: +0.02 mV); with the vx side
*      late, -0.04 / +0.10 / -0.21 mV at tt / ss / ff (the single gate: +0.02 / +0.07 /
*      -0.03), a charge the loop makes up each cycle (dtlf alone with ideal phases, design
*      runs). A vprop side of one fin kicked less (-0.01 / +0.05 / -0.10 mV) but left the
*      share 0.5 % short at ss and moved k1 there from 0.511 to 0.541 (bench/blk_cp.py's
*      amplitude run, design runs)
Ndl1p swpd swn vdd vdd pmos_lvt l=20n nfin=1 $ the vx side's drive: one inverter, minimum
Ndl1n swpd swn vss vss nmos_lvt l=20n nfin=1 $ same
Ndl2p swnd swpd vdd vdd pmos_lvt l=20n nfin=1 $ and a second, minimum
Ndl2n swnd swpd vss vss nmos_lvt l=20n nfin=1 $ same
Ns1n vx swnd sm vss nmos_slvt l=20n nfin=3 $ vx side: 3 fins, with the vprop side 0.83 x the old single gate's resistance
Ns1p vx swpd sm vdd pmos_slvt l=20n nfin=3 $ P half cancels the N half's channel charge
Ns2n sm swn vprop vss nmos_slvt l=20n nfin=2 $ vprop side: 2 fins; open, it sees only vprop - vref
Ns2p sm swp vprop vdd pmos_slvt l=20n nfin=2 $ P half, as Ns2n
Nstn sm swpd vref vss nmos_slvt l=20n nfin=1 $ tie of sm to vref while SW1 is open: carries only the vx side's leakage
Nstp sm swnd vref vdd pmos_slvt l=20n nfin=1 $ P half of the tie

* ---- preset decode
Nipp presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
Nipn presetb preset vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Ni0p vsel0b vsel0 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
Ni0n vsel0b vsel0 vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Ni1p vsel1b vsel1 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
Ni1n vsel1b vsel1 vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
* lob = NAND3(preset, vsel1b, vsel0): vint to vlo
Nlo1p lob preset vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nlo2p lob vsel1b vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nlo3p lob vsel0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nlo1n lob preset lo1 vss nmos_lvt l=20n nfin=1 $ NAND3 stack, minimum (static)
Nlo2n lo1 vsel1b lo2 vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nlo3n lo2 vsel0 vss vss nmos_lvt l=20n nfin=1 $ NAND3 stack
* hib = NAND3(preset, vsel1, vsel0b): vint to vhi
Nhi1p hib preset vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nhi2p hib vsel1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nhi3p hib vsel0b vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nhi1n hib preset hi1 vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nhi2n hi1 vsel1 hi2 vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nhi3n hi2 vsel0b vss vss nmos_lvt l=20n nfin=1 $ NAND3 stack
* midb = NAND3(preset, lob, hib): vint to vmid when preset and neither lo nor hi
Nmi1p midb preset vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nmi2p midb lob vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nmi3p midb hib vdd vdd pmos_lvt l=20n nfin=1 $ NAND3 pull-up, minimum
Nmi1n midb preset mi1 vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nmi2n mi1 lob mi2 vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nmi3n mi2 hib vss vss nmos_lvt l=20n nfin=1 $ NAND3 stack
Nlop lon lob vdd vdd pmos_lvt l=20n nfin=1 $ true-polarity select, minimum
Nlon lon lob vss vss nmos_lvt l=20n nfin=1 $ true-polarity select, minimum
Nhip hin hib vdd vdd pmos_lvt l=20n nfin=1 $ true-polarity select, minimum
Nhin hin hib vss vss nmos_lvt l=20n nfin=1 $ true-polarity select, minimum
Nmip min midb vdd vdd pmos_lvt l=20n nfin=1 $ true-polarity select, minimum
Nmin min midb vss vss nmos_lvt l=20n nfin=1 $ true-polarity select, minimum

* ---- preset switches
Npxn vx preset vref vss nmos_slvt l=20n nfin=1 $ vx to vref: single fin, small load on C1
Npxp vx presetb vref vdd pmos_slvt l=20n nfin=1 $ P half of the vx preset gate
Nppn vprop preset vref vss nmos_slvt l=20n nfin=1 $ vprop to vref: single fin, small load on C2
Nppp vprop presetb vref vdd pmos_slvt l=20n nfin=1 $ P half of the vprop preset gate
Nvln vint lon plo vss nmos_rvt l=20n nfin=8 $ vint to plo: rvt, the least leakage for its resistance (below); 8 fins with the P half 1.9 kohm at ss
Nvlp vint lob plo vdd pmos_rvt l=20n nfin=8 $ P half
Nvmn vint min pmid vss nmos_rvt l=20n nfin=24 $ vint to pmid: 24 fins, 0.85 kohm at ss, 125 C (both halves weakest at mid-rail; 12 fins left vint 0.97 mV short at ss, 0.665 V, -40 C)
Nvmp vint midb pmid vdd pmos_rvt l=20n nfin=24 $ P half
Nvhn vint hin phi vss nmos_rvt l=20n nfin=13 $ vint to phi: 13 fins, 1.8 kohm at ss
Nvhp vint hib phi vdd pmos_rvt l=20n nfin=13 $ P half

* ---- vint's preset ladder (design review R3-4): 7 kohm in the bias ladder's ratios, on
*      while preset is high; 80 kohm across each end switch hold it at mid-rail while off
Nle1p lenb preset vdd vdd pmos_lvt l=20n nfin=2 $ the ladder's own enable inverters (2 fins: 220 fins of gate), so presetb keeps its edges
Nle1n lenb preset vss vss nmos_lvt l=20n nfin=2 $ same
Nle2p len lenb vdd vdd pmos_lvt l=20n nfin=2 $ same
Nle2n len lenb vss vss nmos_lvt l=20n nfin=2 $ same
Npet pt lenb vdd vdd pmos_lvt l=20n nfin=120 $ top switch: ten times bias's NLP at ten times its current (same drop)
Rpet vdd pt {80k*rscale} $ holds the ladder near mid-rail while it is off
Rp1 pt phi {2.5k*rscale} $ phi = 9/14 of vdd (vhi)
Rp2 phi pmid {1k*rscale} $ pmid = 7/14 (vmid)
Rp3 pmid plo {1k*rscale} $ plo = 5/14 (vlo)
Rp4 plo pb {2.5k*rscale} $ bottom leg, as Rp1
Npeb pb len vss vss nmos_lvt l=20n nfin=100 $ bottom switch: ten times bias's NLN
Rpeb pb vss {80k*rscale} $ as Rpet

* ---- wire loads on every internal net
Cw_swa swa vss {0.15f*wire}
Cw_swn swn vss {0.15f*wire}
Cw_swp swp vss {0.15f*wire}
Cw_presetb presetb vss {0.15f*wire}
Cw_vsel0b vsel0b vss {0.15f*wire}
Cw_vsel1b vsel1b vss {0.15f*wire}
Cw_lob lob vss {0.15f*wire}
Cw_lo1 lo1 vss {0.15f*wire}
Cw_lo2 lo2 vss {0.15f*wire}
Cw_hib hib vss {0.15f*wire}
Cw_hi1 hi1 vss {0.15f*wire}
Cw_hi2 hi2 vss {0.15f*wire}
Cw_midb midb vss {0.15f*wire}
Cw_mi1 mi1 vss {0.15f*wire}
Cw_mi2 mi2 vss {0.15f*wire}
Cw_lon lon vss {0.15f*wire}
Cw_hin hin vss {0.15f*wire}
Cw_min min vss {0.15f*wire}
Cw_sm sm vss {0.15f*wire}
Cw_swpd swpd vss {0.15f*wire}
Cw_swnd swnd vss {0.15f*wire}
Cw_pt pt vss {0.15f*wire}
Cw_phi phi vss {0.15f*wire}
Cw_pmid pmid vss {0.15f*wire}
Cw_plo plo vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_len len vss {0.15f*wire}
Cw_lenb lenb vss {0.15f*wire}
.ends dtlf
