* hold: the filter path held with the reference lost (design review R3-5), from the moment
* the logic's lor has taken effect.
*
* bias, cp, dtlf and gm wired as in spice/inskew.spice, with the logic's outputs as ctrl
* leaves them after lor (rtl/ctrl.sv): cp_en = 0 (the pump's currents steered to its dump),
* hold = 1 (gm's windows shut and its offset loops sampling, SW1 open), preset = 0. The
* reference is stopped, low or high: nonovl gives no REF and no SW phase either way (its
* last window and SW phase ended within 4 ns of the last edge, design review R3-7); the PFD
* holds DN latched. Nothing switches: the run shows what leakage
* does to vprop, vint and vx over thold.
*
* vprop, vint and vx start at vp0, vi0 and vx0 (.ic: held there for the operating point,
* then let go): the bench (bench/blk_hold.py) takes them from bench/decks/hold_stop.sp, the
* same filter path from lock through the stop to lor; alone, this deck starts them at
* mid-rail. The rest of the circuit starts at its operating point in hold, where gm's offset
* loops are closed; the bench runs the deck on a netlist it writes (the leaves and .ic lines
* for gm's sampled corrections and vref, from hold_stop.sp's end), since where the
* operating point left those nodes moved vprop's drift by a factor of three (-0.41 against
* -0.12 mV over 1.9 us at tt, two runs whose operating points took different paths).
*
* Not in this run: the ring, whose followers' gates hang on vprop and vint (their leakage is
* not counted), and the clocked leaves (their levels in the held state are sources here:
* phr, phs and their complements from nonovl, up, dn and theirs from the PFD).
*
* Measures: vprop, vint, vx and vref at the end (suffix 1).
.include corner.inc
.include leaves.inc
* the hold simulated (s)
.param thold=2u
* vprop, vint and vx at the start (V)
.param vp0=0.35
.param vi0=0.35
.param vx0=0.35
* vint's preset level, as dtlf's vsel1 vsel0 (00 vmid, 01 vlo, 10 vhi): the level the RTL
* left selected
.param vsel0=0
.param vsel1=0
* the pump code, c3..c0 (code 10)
.param c0=0
.param c1=1
.param c2=0
.param c3=1

Vdd vdd 0 {vdd}
Vpd pd 0 0
* the clocked leaves' outputs in the held state
Vphr phr 0 0
Vphrb phrb 0 {vdd}
Vphs phs 0 0
Vphsb phsb 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 {vdd}
Vdnb dnb 0 0
* the logic's outputs after lor
Vpre preset 0 0
Vhold hold 0 {vdd}
Vcpen cp_en 0 0
Vs0 vsel0 0 {vsel0*vdd}
Vs1 vsel1 0 {vsel1*vdd}
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vc3 c3 0 {c3*vdd}

Xbias vdd 0 pd vref vlo vmid vhi ibgm ibcp bias
Xcp   vdd 0 up upb dn dnb c0 c1 c2 c3 cp_en ibcp vref vx cp
Xlf   vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref dtlf
Xgm   vdd 0 vprop vref phr phs hold ibgm vx vint gm
* wire loads between leaves (1 fF x wire), as the top
Cw_vref  vref  0 {1f*wire}
Cw_vlo   vlo   0 {1f*wire}
Cw_vmid  vmid  0 {1f*wire}
Cw_vhi   vhi   0 {1f*wire}
Cw_ibgm  ibgm  0 {1f*wire}
Cw_ibcp  ibcp  0 {1f*wire}
Cw_vx    vx    0 {1f*wire}
Cw_vprop vprop 0 {1f*wire}
Cw_vint  vint  0 {1f*wire}
Cw_up    up    0 {1f*wire}
Cw_upb   upb   0 {1f*wire}
Cw_dn    dn    0 {1f*wire}
Cw_dnb   dnb   0 {1f*wire}

.ic v(vprop)={vp0} v(vint)={vi0} v(vx)={vx0}
.nodeset v(vref)={vdd/2} v(vmid)={vdd/2}
* 1,000 iterations for the operating point: at ff (-40 C) 100 did not find it
.option method=trap reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000
* nothing switches: the step grows to 50 ns
.tran 1n {thold} 0 50n

.meas tran vp1 find v(vprop) at={thold}
.meas tran vi1 find v(vint) at={thold}
.meas tran vx1 find v(vx) at={thold}
.meas tran vr1 find v(vref) at={thold}

.control
run
quit
.endc
.end
