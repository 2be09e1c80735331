* spread_lf: one die's filter transfer, VP[n+1] = k1 VP[n] + b and VI[n+1] - VI[n] = a VP[n] + c,
* with the die's own pump and gm connected as in the loop and its bias's operating point
* (bench/spread.py, design review R3-1).
*
* Run alone (`ngspice -b bench/decks/spread_lf.sp` from the project's root) it is the nominal
* die at tt. bench/spread.py runs it once on the nominal netlist and once for each mismatch
* seed on a netlist it writes (run_deck's netlist=...), in which bias, gm and cp carry a
* delvtrand on every device (the kit has no mismatch models); dtlf stays nominal.
*
* The bias: its outputs are ideal copies of the die's own bias at its operating point (the
* currents into gm's and cp's diodes, the ladder's levels and vref), which bench/spread.py
* takes from the same die's run of decks/spread_icp.sp (bias, cp and gm's bias input
* there): the leaf has no clock, and with it in this deck a die took about twice the CPU
* time (docs/failures.md, spread). The defaults below are the nominal die's at tt
* (bench/spread.py's run of spread_icp.sp at code 10, rounded).
* The phases: ideal sources timed as this run's nonovl leaf measured them (bench/spread.py
* fills tdel, tref, tgap, tsw from bench/blk_pfd.py's nonovl run; the defaults are tt's).
* nonovl is not a seeded leaf, and with it in the deck the transient stopped on 'timestep
* too small' at its time-out nodes with a largest step of 10 or 20 ps (at 5 ps, as
* bench/blk_cp.py runs it, a die cost about 60 s of CPU; docs/failures.md, spread).
*
* Protocol: the operating point in hold (gm's offset loops closed and sampling) with the
* preset on (vint at vmid, vprop and vx at vref); both released at 0.3 ns, the phases idle;
* reference edges at 0.5 + 4 k ns (REF phase k from tdel after each, SW phase after it). An
* UP pulse of width w1 (about 20 mV on C1 + C2, between the 10 and 40 mV steps of
* bench/blk_cp.py's transfer runs: the loop's small-signal amplitude, design review DR12)
* 0.4 ns into REF 0, then REF 1, 2 and 3 free. It prints vprop - vref in each REF phase
* (vp0..vp4, 1.2 ns after the reference edge), vint before each (vi0..vi4, 1 ns before the
* edge; vi0 after the preset), the charge gm's outneg takes from vx over each REF phase
* (qn0..qn3) and the pump's charge over the pulse (qp0). bench/spread.py fits k1 and b over
* the free updates (REF 1 -> 2 -> 3 -> 4: the first carries the step, the small ones fix b),
* a and c over REF 1..3 (the first REF phase after the preset carries a start-up transient of
* gm's integral output, bench/blk_cp.py), and Gm,NEG from qn over REF 1..3.
.include corner.inc
.include leaves.inc

* pump code (bits, c3 the MSB): 10, as bench/blk_cp.py's transfer runs
.param bit0=0
.param bit1=1
.param bit2=0
.param bit3=1
* UP pulse width (s): about 20 mV on (C1 + C2) at code 10 at tt
.param w1=128p
* phases: phr rises tdel after the reference edge and lasts tref; phs rises tgap after phr
* falls and lasts tsw (defaults: bench/blk_pfd.py's nonovl run at tt, rounded); every edge a
* ramp of tedge (about the leaf's 14 ps from 10 to 90 %)
.param tdel=79p
.param tref=1.897n
.param tgap=62p
.param tsw=1.472n
.param tedge=18p
* the die's bias at its operating point (A, V)
.param ibgm_a=4.855u
.param ibcp_a=10.209u
.param vref_v=0.34967
.param vlo_v=0.25124
.param vmid_v=0.34967
.param vhi_v=0.44810

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vs0 vsel0 0 0
Vs1 vsel1 0 0
Vc0 c0 0 {vdd*bit0}
Vc1 c1 0 {vdd*bit1}
Vc2 c2 0 {vdd*bit2}
Vc3 c3 0 {vdd*bit3}
Vhold hold 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Vpre preset 0 PWL(0 {vdd} 0.3n {vdd} 0.31n 0)
* the phases, REF first at 0.5 ns + tdel
Vphr phr 0 PULSE(0 {vdd} {0.5n+tdel-tedge/2} {tedge} {tedge} {tref-tedge} 4n)
Vphrb phrb 0 PULSE({vdd} 0 {0.5n+tdel-tedge/2} {tedge} {tedge} {tref-tedge} 4n)
Vphs phs 0 PULSE(0 {vdd} {0.5n+tdel+tref+tgap-tedge/2} {tedge} {tedge} {tsw-tedge} 4n)
Vphsb phsb 0 PULSE({vdd} 0 {0.5n+tdel+tref+tgap-tedge/2} {tedge} {tedge} {tsw-tedge} 4n)
* one UP pulse 0.4 ns into REF 0; DN idle
Vup up 0 PWL(0 0 0.9n 0 0.91n {vdd} {0.9n+w1} {vdd} {0.91n+w1} 0)
Vupb upb 0 PWL(0 {vdd} 0.9n {vdd} 0.91n 0 {0.9n+w1} 0 {0.91n+w1} {vdd})
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* the bias's outputs: its currents sourced into cp's and gm's diodes, its levels
Iib vdd ibcp {ibcp_a}
Iig vdd ibgm {ibgm_a}
Vvref vref 0 {vref_v}
Vvlo vlo 0 {vlo_v}
Vvmid vmid 0 {vmid_v}
Vvhi vhi 0 {vhi_v}
* the die: pump, filter, gm; ammeters on the pump's output (Vq) and on gm's outneg (Vqg, the
* current gm sinks from vx) and outint (Vqi)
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
* each edge); rshunt and chgtol as bench/blk_cp.py's filter decks; 20 ps largest step
.option method=trap xmu=0.45 reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000
.tran 2p 17.75n 0 20p

* vprop - vref held in each REF phase, vint before it
.meas tran vp0 find v(vpd) at=1.7n
.meas tran vp1 find v(vpd) at=5.7n
.meas tran vp2 find v(vpd) at=9.7n
.meas tran vp3 find v(vpd) at=13.7n
.meas tran vp4 find v(vpd) at=17.7n
.meas tran vi0 find v(vint) at=0.45n
.meas tran vi1 find v(vint) at=3.5n
.meas tran vi2 find v(vint) at=7.5n
.meas tran vi3 find v(vint) at=11.5n
.meas tran vi4 find v(vint) at=15.5n
* gm's outneg charge over each REF phase (from the reference edge to 2.3 ns after it)
.meas tran qn0 integ i(Vqg) from=0.5n to=2.8n
.meas tran qn1 integ i(Vqg) from=4.5n to=6.8n
.meas tran qn2 integ i(Vqg) from=8.5n to=10.8n
.meas tran qn3 integ i(Vqg) from=12.5n to=14.8n
* the pump's charge over the pulse (into vx)
.meas tran qp0 integ i(Vq) from=0.85n to=1.6n

.control
run
quit
.endc
.end
