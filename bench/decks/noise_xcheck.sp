* noise_xcheck: the cross-check of the ring's ISF estimate (the Inskew noise bench,
* bench/noise.py; no row reads what it gives).
*
* The ring and its loads as in noise_isf.sp, free-running at the lock point, with a seeded
* white noise current into each node that the ISF kicks reach (ph0..ph7, vg, vsn, vsp):
* ngspice's trrandom, Gaussian, a new value every ts, standard deviation sig_NODE. A value
* held for ts has the one-sided spectrum 2 sig^2 ts at low frequency, so the bench sets
* sig = sqrt(S / (2 ts)) from each node's short-circuit white noise S (noise_ring.sp's,
* averaged over the cycle and over the nodes of the same kind). The sources are stationary
* where the devices' noise follows the cycle: this checks the ISFs, the edge fit and the
* way the bench adds the nodes, not the devices' own time dependence. The seed is fixed
* (.option seed below, after the corner's own). The bench reads the ring's edges and
* prints their period jitter beside what the ISFs give for the same sources.
.include corner.inc
.include leaves.inc
.param bb0=1
.param bb1=1
.param bb2=0
.param vint=0.32
.param ts=2.5p
.param sig_ph0=2u
.param sig_ph1=2u
.param sig_ph2=2u
.param sig_ph3=2u
.param sig_ph4=2u
.param sig_ph5=2u
.param sig_ph6=2u
.param sig_ph7=2u
.param sig_vg=0.5u
.param sig_vsn=2u
.param sig_vsp=2u

vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vss vss 0 0
vvint vint 0 {vint}
vvprop vprop 0 {vdd/2}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
Xv vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
Xq vddq vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q90 q180 q270 ck quad
* the top's wire on every ring phase, the strobe loads and their wire, the divider's input
Cw_ph0 ph0 0 {1f*wire}
Cw_ph1 ph1 0 {1f*wire}
Cw_ph2 ph2 0 {1f*wire}
Cw_ph3 ph3 0 {1f*wire}
Cw_ph4 ph4 0 {1f*wire}
Cw_ph5 ph5 0 {1f*wire}
Cw_ph6 ph6 0 {1f*wire}
Cw_ph7 ph7 0 {1f*wire}
Cl_q0 q0 0 10f
Cl_q90 q90 0 10f
Cl_q180 q180 0 10f
Cl_q270 q270 0 10f
Cw_q0 q0 0 {1f*wire}
Cw_q90 q90 0 {1f*wire}
Cw_q180 q180 0 {1f*wire}
Cw_q270 q270 0 {1f*wire}
Cdiv ck 0 0.8f
Cw_ck ck 0 {1f*wire}
* half the supply, for the crossings below
Vhalf half 0 {vdd/2}
.ic v(ph0)=0 v(ph5)={vdd} v(ph2)=0 v(ph7)={vdd} v(ph4)={vdd} v(ph1)=0 v(ph6)={vdd} v(ph3)=0

* the noise currents, into each node
In_ph0 0 ph0 dc 0 trrandom(2 {ts} 0 {sig_ph0} 0)
In_ph1 0 ph1 dc 0 trrandom(2 {ts} 0 {sig_ph1} 0)
In_ph2 0 ph2 dc 0 trrandom(2 {ts} 0 {sig_ph2} 0)
In_ph3 0 ph3 dc 0 trrandom(2 {ts} 0 {sig_ph3} 0)
In_ph4 0 ph4 dc 0 trrandom(2 {ts} 0 {sig_ph4} 0)
In_ph5 0 ph5 dc 0 trrandom(2 {ts} 0 {sig_ph5} 0)
In_ph6 0 ph6 dc 0 trrandom(2 {ts} 0 {sig_ph6} 0)
In_ph7 0 ph7 dc 0 trrandom(2 {ts} 0 {sig_ph7} 0)
In_vg 0 xv.vg dc 0 trrandom(2 {ts} 0 {sig_vg} 0)
In_vsn 0 xv.vsn dc 0 trrandom(2 {ts} 0 {sig_vsn} 0)
In_vsp 0 xv.vsp dc 0 trrandom(2 {ts} 0 {sig_vsp} 0)

* 21 cycles at 4 GHz: the first settles, 20 give periods on each of the 8 phases
.option seed=7
* Sparse 1.3, not KLU: the ring's decks ran 5 to 25 % faster with it (design runs at tt)
.option method=trap rshunt=1e12 sparse
.tran 1.25p 5.25n 0 1.25p
.control
set num_threads=1
run
meas tran t_a when v(ph0)=v(half) rise=2
* rise 21: the 22nd rise comes at about 5.5 ns at 4 GHz, after the run's end (at ff with the
* followers at 4 x every rung of the retry ladder stopped on it)
meas tran t_b when v(ph0)=v(half) rise=21
let per_mean = (t_b - t_a)/19
print per_mean
quit
.endc
.end
