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
*   vlo vmid vhi   preset levels from the bias ladder
*   vref           gm's reference (vdd/2)
*
* Topology and reasons:
* - SW1 is one transmission gate of single-fin slvt devices, on during phs while hold = 0:
*   near mid-rail at 0.665 V an lvt gate has about 0.1 V of overdrive, slvt twice that.
*   Single fins keep the channel charge (injected onto C1 and C2 when SW1 opens) to a few
*   aC; the N and P halves inject opposite charge. The share needs R x C1C2/(C1+C2), about
*   21 fF, well under the 2 ns SW phase, so the smallest switch is fast enough.
* - Preset gates for vx and vprop are single-fin slvt transmission gates too (they hang on
*   C1 and C2 all the time, so their off-state charge and capacitance stay small).
* - The vint level mux is three lvt transmission gates of 2 fins: C3 = 4.5 pF settles in
*   about 11 ns by scaling the 15 ns measured with 6 pF, not rerun (the trim waits 32 reference cycles), and lvt leaks less than slvt onto C3 (the integrator) through the long hold.
* - The decode is static CMOS (NAND3 and inverters), minimum size: it changes only at
*   start-up; the SW1 drive is a NOR(phsb, hold) and an inverter, 1-fin, so both gate
*   edges of SW1 are one gate delay apart at most.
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
* ---- SW1: C1 onto C2 in the SW phase
Ns1n vx swn vprop vss nmos_slvt l=20n nfin=1 $ single fin: least injection, fast enough for 21 fF
Ns1p vx swp vprop vdd pmos_slvt l=20n nfin=1 $ P half cancels the N half's channel charge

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
Nvln vint lon vlo vss nmos_lvt l=20n nfin=2 $ vint to vlo: 2 fins settle C3 in a few ns
Nvlp vint lob vlo vdd pmos_lvt l=20n nfin=2 $ P half
Nvmn vint min vmid vss nmos_lvt l=20n nfin=2 $ vint to vmid
Nvmp vint midb vmid vdd pmos_lvt l=20n nfin=2 $ P half
Nvhn vint hin vhi vss nmos_lvt l=20n nfin=2 $ vint to vhi
Nvhp vint hib vhi vdd pmos_lvt l=20n nfin=2 $ P half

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
.ends dtlf
