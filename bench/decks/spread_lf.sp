* spread_lf: one die's gain path, the filter's per-update transfer with the die's own bias,
* pump and gm connected as in the loop (bench/spread.py, design review R3-1).
*
* Run alone (`ngspice -b bench/decks/spread_lf.sp` from the project's root) it is the nominal
* die at tt. bench/spread.py runs it once on the nominal netlist and once for each of its
* mismatch seeds on a netlist it writes (run_deck's netlist=...), in which bias, gm and cp
* carry a delvtrand on every device (the kit has no mismatch models); dtlf stays nominal.
*
* The phases are ideal sources timed as this run's nonovl leaf measured them (bench/spread.py
* fills tdel, tref, tgap, tsw from bench/blk_pfd.py's nonovl run; the defaults are tt's):
* nonovl is not a seeded leaf, and with it in the deck the transient stopped on 'timestep
* too small' at its time-out nodes whenever the step grew past 5 ps (a design run at tt: its
* largest step of 5 ps cost 62 s of CPU for this protocol, 20 ps about 4 s).
*
* Protocol (as bench/blk_cp.py's lf_transfer_amp): hold = 1 at the operating point (gm's
* offset loops closed), released at 0.4 ns; preset (vint at vmid, vprop and vx at vref) held
* into the first SW phase, released at 1.8 ns; reference edges at 2.8 + 4 k ns (REF phase
* k = 0..5). An UP pulse of width w1 (about 10 mV on C1 + C2) 0.4 ns into REF 0, free REF 1
* and 2, a pulse of width w2 (about 40 mV) in REF 3, free REF 4. It prints vprop - vref
* in each REF phase (vp0..vp5, 1.2 ns after the reference edge), vint before each REF phase
* (vi0..vi5, 1 ns before the edge), the charge gm's outneg takes from vx over each REF phase
* (qn0..qn4), the pump's charge over each pulse (qp0, qp3), and at the operating point the
* replica's ibcp and the ladder's vhi - vlo. (bench/blk_cp.py's run has one more free REF
* phase, REF 5, which the fit of a here does without.)
.include corner.inc
.include leaves.inc

* pump code (bits, c3 the MSB): 10, as bench/blk_cp.py's transfer runs
.param bit0=0
.param bit1=1
.param bit2=0
.param bit3=1
* UP pulse widths (s): about 10 mV and 40 mV on (C1 + C2) at code 10 at tt
.param w1=64p
.param w2=256p
* phases: phr rises tdel after the reference edge and lasts tref; phs rises tgap after phr
* falls and lasts tsw; every edge a ramp of tedge (about the leaf's 14 ps from 10 to 90 %)
.param tdel=36p
.param tref=2.006n
.param tgap=47p
.param tsw=1.488n
.param tedge=18p

Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}
Vs0 vsel0 0 0
Vs1 vsel1 0 0
Vc0 c0 0 {vdd*bit0}
Vc1 c1 0 {vdd*bit1}
Vc2 c2 0 {vdd*bit2}
Vc3 c3 0 {vdd*bit3}
Vhold hold 0 PWL(0 {vdd} 0.4n {vdd} 0.42n 0)
Vpre preset 0 PWL(0 {vdd} 1.8n {vdd} 1.81n 0)
* the phases (first REF phase at 2.8 ns + tdel; the SW phase before it from 0.8 ns + ...)
Vphr phr 0 PULSE(0 {vdd} {2.8n+tdel-tedge/2} {tedge} {tedge} {tref-tedge} 4n)
Vphrb phrb 0 PULSE({vdd} 0 {2.8n+tdel-tedge/2} {tedge} {tedge} {tref-tedge} 4n)
Vphs phs 0 PULSE(0 {vdd} {-1.2n+tdel+tref+tgap-tedge/2} {tedge} {tedge} {tsw-tedge} 4n)
Vphsb phsb 0 PULSE({vdd} 0 {-1.2n+tdel+tref+tgap-tedge/2} {tedge} {tedge} {tsw-tedge} 4n)
* UP pulses 0.4 ns into REF 0 and REF 3; DN idle
Vup up 0 PWL(0 0 3.2n 0 3.21n {vdd} {3.2n+w1} {vdd} {3.21n+w1} 0 15.2n 0 15.21n {vdd} {15.2n+w2} {vdd} {15.21n+w2} 0)
Vupb upb 0 PWL(0 {vdd} 3.2n {vdd} 3.21n 0 {3.2n+w1} 0 {3.21n+w1} {vdd} 15.2n {vdd} 15.21n 0 {15.2n+w2} 0 {15.21n+w2} {vdd})
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* the die: bias, pump, filter, gm; ammeters on the replica's current (Vib), the pump's output
* (Vq) and gm's outneg (Vqg, the current gm sinks from vx) and outint (Vqi)
Xb vdd 0 pd vref vlo vmid vhi ibgm ibcpb bias
Vib ibcpb ibcp 0
Xcp vdd 0 up upb dn dnb c0 c1 c2 c3 en ibcp vref vxc cp
Vq vxc vx 0
Xlf vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref dtlf
Xgm vdd 0 vprop vref phr phs hold ibgm vxg vintg gm
Vqg vx vxg 0
Vqi vintg vint 0
* vprop - vref for the measures (an ideal copy: no load)
Evp vpd 0 vprop vref 1
* wire loads between leaves, as in the top (1 fF x wire)
Cw_vref vref 0 {1f*wire}
Cw_ibcp ibcp 0 {1f*wire}
Cw_ibgm ibgm 0 {1f*wire}
Cw_vx vx 0 {1f*wire}
Cw_vprop vprop 0 {1f*wire}
Cw_vint vint 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_phr phr 0 {1f*wire}
Cw_phrb phrb 0 {1f*wire}
Cw_phs phs 0 {1f*wire}
Cw_phsb phsb 0 {1f*wire}

* trap with xmu = 0.45 as bench/blk_gm.py's decks (undamped, gm's window logic rang after
* each edge); rshunt as bench/blk_cp.py's filter decks
.option method=trap xmu=0.45 reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000
.tran 2p 24.05n 0 20p

* the operating point (hold, preset)
.meas tran ibcp_a find i(Vib) at=0.3n
.meas tran vhi_v find v(vhi) at=0.3n
.meas tran vlo_v find v(vlo) at=0.3n
* vprop - vref held in each REF phase, vint before it
.meas tran vp0 find v(vpd) at=4.0n
.meas tran vp1 find v(vpd) at=8.0n
.meas tran vp2 find v(vpd) at=12.0n
.meas tran vp3 find v(vpd) at=16.0n
.meas tran vp4 find v(vpd) at=20.0n
.meas tran vp5 find v(vpd) at=24.0n
.meas tran vi0 find v(vint) at=1.8n
.meas tran vi1 find v(vint) at=5.8n
.meas tran vi2 find v(vint) at=9.8n
.meas tran vi3 find v(vint) at=13.8n
.meas tran vi4 find v(vint) at=17.8n
.meas tran vi5 find v(vint) at=21.8n
* gm's outneg charge over each REF phase (from the reference edge to 2.3 ns after it)
.meas tran qn0 integ i(Vqg) from=2.8n to=5.1n
.meas tran qn1 integ i(Vqg) from=6.8n to=9.1n
.meas tran qn2 integ i(Vqg) from=10.8n to=13.1n
.meas tran qn3 integ i(Vqg) from=14.8n to=17.1n
.meas tran qn4 integ i(Vqg) from=18.8n to=21.1n
* the pump's charge over each pulse (into vx)
.meas tran qp0 integ i(Vq) from=3.15n to=3.8n
.meas tran qp3 integ i(Vq) from=15.15n to=15.9n

.control
run
quit
.endc
.end
