* noise_edgesn: the slow timing nodes of the PFD and the divider held still where their edges
* pass, for the current that moves each node and its noise (the Inskew noise bench,
* bench/noise.py; the edges themselves are noise_pfd.sp's and noise_div.sp's).
*
* Two instances, each with one node held (through a 1 V/A current-controlled source):
*   Xpa  pfd, ref high, rc held half way down its ramp (v_mid): the current of the one fin
*        (Nd1n) that discharges rc over the reference delay's ramp
*   Xda  div, ck high, the retime flop's r_n2 held high, rq held at vdd/2: the current of
*        the 1-fin stack (NnR4, NnR5) that pulls rq down after ck rises
* The output is the two held currents summed: each device belongs to one instance, so its
* share (ngspice's noise summary, at 1 MHz: its flicker generator _1overf and the rest,
* white) is the noise of that instance's node alone. The faster nodes after them (the PFD's
* detector output r2 and its buffers, the divider's output inverter) are not held here: a
* first version held r2 at vdd/2 as well, and no operating point was found in 5 minutes.
.include corner.inc
.include leaves.inc
.param v_mid=0.54

vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
* PFD: ref high, fb low, out of reset
Xpa vdd 0 hi lo hi pua puba pda pdba prda pfd
Vh_rc xpa.rc 0 {v_mid} ac 1
* divider at N = 16, out of reset, ck high
Xda vdd 0 hi lo lo lo lo hi hi fbda div
Vh_rn2 xda.r_n2 0 {vdd}
Vh_rq xda.rq 0 {vdd/2}
Cfa fbda 0 0.8f
* the held currents summed, 1 V/A each
Hrc s1 0 Vh_rc 1
Hrq out s1 Vh_rq 1

* Sparse 1.3: ngspice's KLU breaks .noise (Inskew known-here notes); 1e10 ohm from every
* node: the dynamic nodes of the TSPC flops have no DC path of their own
.option sparse rshunt=1e10 itl1=1000
.control
set num_threads=1
op
print i(vh_rc) i(vh_rq)
echo inskew_noise_at 1e6
noise v(out) vh_rc lin 1 1meg 1meg 1
print all
quit
.endc
.end
