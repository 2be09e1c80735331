* spread_icp: one die's pump current against its code, with the die's own bias (bench/spread.py,
* design review R3-1).
*
* Run alone (`ngspice -b bench/decks/spread_icp.sp` from the project's root) it is the nominal
* die at tt over every code. bench/spread.py runs it on the nominal netlist over codes 0..15
* and for each mismatch seed on a netlist it writes (run_deck's netlist=...), in which bias,
* gm and cp carry a delvtrand on every device (the kit has no mismatch models), over the codes
* the logic picks at N = 12..18 (cfrom..cto).
*
* As bench/blk_cp.py's code sweep: a pump with UP on into vx held at vdd/2, its bias's ibcp
* through the ammeter Vib, bias's ibgm into a gm leaf (outputs held at vdd/2, hold = 1: its
* offset loops closed) as in the loop; beside it a copy of the same die (bias, gm and pump:
* the same subcircuits, so the same devices and offsets) with DN on, into its own vx at vdd/2
* (UP and DN of one pump differ on a die: its UP copies a replica of the DN array). The code
* bits follow the swept source cd, exact at integer cd and each ramping over the 0.9 before
* its edge, so the sweep moves smoothly from code to code (abrupt bits cost a gmin-stepping
* solve at every code). It prints the UP and DN currents and the replica's ibcp at the first
* code of the sweep (iup0, idn0, ibcp0); bench/spread.py reads the UP and DN currents at each
* integer code from the vectors it writes (v(cd), i(Vmu), i(Vmd)), and the bias's operating
* point (its currents through the ammeters Vib and Vig, its levels) for the same die's
* decks/spread_lf.sp.
.include corner.inc
.include leaves.inc

* the codes swept (0 to 15 run alone)
.param cfrom=0
.param cto=15

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vpd pd 0 0
Vcd cd 0 0
Bc0 c0 0 V={vdd}*min(max(min(((v(cd)-2*floor(v(cd)/2))-0.1)/0.9,1),0),max(min((2-(v(cd)-2*floor(v(cd)/2)))/0.9,1),0))
Bc1 c1 0 V={vdd}*min(max(min(((v(cd)-4*floor(v(cd)/4))-1.1)/0.9,1),0),max(min((4-(v(cd)-4*floor(v(cd)/4)))/0.9,1),0))
Bc2 c2 0 V={vdd}*min(max(min(((v(cd)-8*floor(v(cd)/8))-3.1)/0.9,1),0),max(min((8-(v(cd)-8*floor(v(cd)/8)))/0.9,1),0))
Bc3 c3 0 V={vdd}*min(max(min(((v(cd)-16*floor(v(cd)/16))-7.1)/0.9,1),0),max(min((16-(v(cd)-16*floor(v(cd)/16)))/0.9,1),0))
Xb vdd 0 pd vref vlo vmid vhi ibgmb ibcpb bias
Vib ibcpb ibcp 0
Vig ibgmb ibgm 0
Cw_vref vref 0 {1f*wire}
Cw_ibcp ibcp 0 {1f*wire}
Cw_ibgm ibgm 0 {1f*wire}
* ibgm's load: the gm leaf in hold, its outputs held at vdd/2
Xgl vdd 0 vref vref 0 0 vdd ibgm glo1 glo2 gm
Vgl1 glo1 0 {vdd/2}
Vgl2 glo2 0 {vdd/2}
* the pump: UP on (up = en = 1, dn = 0), into vx held at vdd/2 through the ammeter Vmu
Xcp vdd 0 hi lo lo hi c0 c1 c2 c3 hi ibcp vref vx cp
Vmu vx 0 {vdd/2}
* the copy with DN on (up = 0, dn = en = 1), out of vxd held at vdd/2 through the ammeter Vmd
Xb2 vdd 0 pd vref2 vlo2 vmid2 vhi2 ibgm2 ibcp2 bias
Cw_vref2 vref2 0 {1f*wire}
Cw_ibcp2 ibcp2 0 {1f*wire}
Cw_ibgm2 ibgm2 0 {1f*wire}
Xgl2 vdd 0 vref2 vref2 0 0 vdd ibgm2 glo3 glo4 gm
Vgl3 glo3 0 {vdd/2}
Vgl4 glo4 0 {vdd/2}
Xcp2 vdd 0 lo hi hi lo c0 c1 c2 c3 hi ibcp2 vref2 vxd cp
Vmd vxd 0 {vdd/2}
* steps of 0.025 code: from each point the next converges by plain continuation
.dc Vcd {cfrom} {cto} 0.025

.control
run
let iup0 = i(Vmu)[0]
let idn0 = -i(Vmd)[0]
let ibcp0 = i(Vib)[0]
print iup0 idn0 ibcp0
quit
.endc
.end
