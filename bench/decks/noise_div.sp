* noise_div: the divider's output edge, for the estimate of its time noise (the Inskew
* noise bench, bench/noise.py); noise_edgesn.sp holds the same nodes still for their noise.
*
* div at N = 16 on an ideal 4 GHz ck (15 ps edges), reset for 12 ck and released as the
* divider bench does, its fb loaded by a stand-in of the PFD's fb pin (0.8 fF, as the
* divider bench measures it) and wire. Its first fb edge comes from the retime flop: ck
* rises, rq is pulled down by a 1-fin stack (NnR4, NnR5), the output inverter raises fb.
* Printed: t_rq, s_rq, t_fb, s_fb (rq's falling and fb's rising crossings and slopes).
* Started from zero (uic) with the supply ramped, 2.5 ps largest step.
.include corner.inc
.include leaves.inc
.param tck=250p

Vhalf half 0 {vdd/2}
* ---- divider at N = 16 (n4..n0 = 10000) on a 4 GHz ck, its fb into the PFD's fb input
Vdd_div vddd 0 PWL(0 0 100p {vdd})
Vck ck 0 PULSE(0 {vdd} {0.6*tck} 15p 15p {tck/2-15p} {tck})
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vrsd rstd 0 PWL(0 0 {12.25*tck-2p} 0 {12.25*tck} {vdd})
Xdiv vddd 0 ck n0 n1 n2 n3 n4 rstd fbd div
Cfbl fbd 0 0.8f
Cw_ck ck 0 {1f*wire}
Cw_fbd fbd 0 {1f*wire}

.option method=trap
.tran 2.5p 4.2n 0 2.5p uic
.control
set num_threads=1
run
meas tran t_rq when v(xdiv.rq)=v(half) fall=1 td=3.0n
let s_rq_a = t_rq - 2.5e-12
let s_rq_b = t_rq + 2.5e-12
meas tran s_rq_va find v(xdiv.rq) at=$&s_rq_a
meas tran s_rq_vb find v(xdiv.rq) at=$&s_rq_b
let s_rq = (s_rq_vb - s_rq_va) / 5e-12
print s_rq
meas tran t_fb when v(fbd)=v(half) rise=1 td=3.0n
let s_fb_a = t_fb - 2.5e-12
let s_fb_b = t_fb + 2.5e-12
meas tran s_fb_va find v(fbd) at=$&s_fb_a
meas tran s_fb_vb find v(fbd) at=$&s_fb_b
let s_fb = (s_fb_vb - s_fb_va) / 5e-12
print s_fb
quit
.endc
.end
