* hold_stop: the filter path from lock through a lost reference to the logic's lor
* (design review R3-5); bench/decks/hold.sp carries it on through the hold.
*
* bias, cp, dtlf and gm wired as in spice/inskew.spice, the loop at lock for six reference
* cycles: vint preset at vsel's level and released at the first reference edge, fb late on
* the PFD's delayed reference by terr (the static phase error that holds vprop where the
* loop holds it at lock, set by the bench from this corner's filter figures), so each cycle
* carries UP and DN pulses of the PFD's reset width and their difference. After the edge at
* tlast the reference stops. Low or high is one run: nonovl answers the reference's rising
* edge only (design review R3-7), so the last edge gives its whole REF window and the SW
* phase after it whatever level the reference then keeps, and the PFD answers edges only.
* DN latches at the next edge of fb, which runs on with the ring. nlor divided cycles after the last edge the logic's lor
* takes effect as ctrl leaves its outputs (rtl/ctrl.sv): cp_en = 0 (the pump's currents
* steered to its dump) and hold = 1 (gm's windows shut, SW1 open); 20 cycles is the logic
* bench's limit for it (17 to 19 in the RTL). The run ends tend after lor, when nothing
* switches any more; bench/decks/hold.sp, started from vprop, vint and vx here, runs the
* rest of the hold.
*
* The clocked leaves are stood in by ideal sources of their measured timing (nonovl's REF
* phase from dphr after ref rises for wphr, its SW phase from dphs after the REF phase ends
* for wphs, its complements; the PFD's UP and DN from tpfd after ref, reset trst after the later
* of the two): with pfd and nonovl in, every largest step above 5 ps stopped the run at their
* first edges ('timestep too small': ngspice's floor on the step is 1e-11 of the largest
* step, and their edges needed steps near 1e-22 s), and at 5 ps this run took about 250 s
* of CPU (gm's window edges allow a largest step of 100 ps). Their behaviour on a stopped
* reference is measured on transistors by bench/blk_pfd.py (the REF window and the SW phase's
* time-out with the reference held low and high, row sw_phase_timeout; the PFD holds DN over
* missing reference edges, its leaf's keepers).
* Not in this run: the ring, whose followers' gates hang on vprop and vint (their leakage is
* not counted), and the lock window's flops on refd.
*
* Measures: vprop, vint, vx and vref at the last reference edge (suffix 0), at lor (h) and
* at the end (e), tend after lor, and there gm's sampled corrections.
* bench/blk_hold.py takes the drifts from them and from bench/decks/hold.sp.
.include corner.inc
.include leaves.inc
* divided cycles (4 ns each at lock) from the last edge to lor's cp_en = 0 and hold = 1
.param nlor=20
* the run goes on this long after lor (s)
.param tend=10n
* fb after the PFD's delayed reference at lock (s): the static phase error
.param terr=0
* timing of the clocked leaves at this corner (s): PFD delay ref to UP, its reset width;
* REF phase after ref rises, and its width; SW phase after the REF phase ends, and its width
* (defaults: bench/blk_pfd.py's runs at tt, rounded)
.param tpfd=311p
.param trst=42p
.param dphr=79p
.param wphr=1.897n
.param dphs=62p
.param wphs=1.473n
* vint's preset level, as dtlf's vsel1 vsel0 (00 vmid, 01 vlo, 10 vhi)
.param vsel0=0
.param vsel1=0
* the pump code, c3..c0 (code 10)
.param c0=0
.param c1=1
.param c2=0
.param c3=1

* reference edges at 1 ns + k x 4 ns, k = 0..6; the last at tlast
.param tlast=25n
.param tlor={tlast + nlor*4n}
.param tstop={tlor + tend}
.param tr=10p
.param wup={max(terr, 0) + trst}
.param wdn={max(-terr, 0) + trst}

Vdd vdd 0 {vdd}
Vpd pd 0 0
* REF phase: a window of wphr after each of the seven reference edges, the last at tlast
Vphr phr 0 PULSE(0 {vdd} {1n+dphr} {tr} {tr} {wphr-tr} 4n 7)
Ephrb phrb 0 vdd phr 1
* SW phase dphs after each REF window, for wphs: seven, the last after the last window
Vphs phs 0 PULSE(0 {vdd} {1n+dphr+wphr+dphs} {tr} {tr} {wphs-tr} 4n 7)
Ephsb phsb 0 vdd phs 1
* UP from each reference edge (seven), DN from each fb edge, held from the first fb edge
* after the stop
Vup up 0 PULSE(0 {vdd} {1n+tpfd} {tr} {tr} {wup} 4n 7)
Eupb upb 0 vdd up 1
Vdn1 dn dn_t PULSE(0 {vdd} {1n+tpfd+terr} {tr} {tr} {wdn} 4n 7)
Vdn2 dn_t 0 PWL(0 0 {tlast+4n+tpfd+terr} 0 {tlast+4n+tpfd+terr+tr} {vdd})
Ednb dnb 0 vdd dn 1
* the logic's outputs: preset and hold released just after the first edge (seq's flops
* change on it), cp_en low and hold high again from lor
Vpre preset 0 PWL(0 {vdd} 1.1n {vdd} {1.1n+tr} 0)
Vhold hold 0 PWL(0 {vdd} 1.1n {vdd} {1.1n+tr} 0 {tlor} 0 {tlor+tr} {vdd})
Vcpen cp_en 0 PWL(0 0 1.1n 0 {1.1n+tr} {vdd} {tlor} {vdd} {tlor+tr} 0)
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

* the operating point with the preset and hold on (gm's offset loops closed, so its sampled
* nodes have a solution); the ladder's levels as first guesses
.nodeset v(vint)={vdd/2} v(vprop)={vdd/2} v(vx)={vdd/2} v(vref)={vdd/2} v(vmid)={vdd/2}
.option method=trap reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000
* largest step 100 ps: at 300 ps gm's window edges stopped the run at tt (timestep too small)
.tran 1p {tstop} 0 100p

.meas tran vp0 find v(vprop) at={tlast}
.meas tran vi0 find v(vint) at={tlast}
.meas tran vx0 find v(vx) at={tlast}
.meas tran vr0 find v(vref) at={tlast}
.meas tran vph find v(vprop) at={tlor}
.meas tran vih find v(vint) at={tlor}
.meas tran vxh find v(vx) at={tlor}
.meas tran vpe find v(vprop) at={tstop}
.meas tran vie find v(vint) at={tstop}
.meas tran vxe find v(vx) at={tstop}
.meas tran vre find v(vref) at={tstop}
* gm's sampled corrections at the end: bench/blk_hold.py starts bench/decks/hold.sp from them
.meas tran c4n find v(xgm.c4n) at={tstop}
.meas tran c4nr find v(xgm.c4nr) at={tstop}
.meas tran c4i find v(xgm.c4i) at={tstop}
.meas tran c4ir find v(xgm.c4ir) at={tstop}

.control
run
quit
.endc
.end
