* noise_pfd: the PFD's edges at lock, for the estimate of its time noise and the pump's
* on-time (the Inskew noise bench, bench/noise.py); noise_edgesn.sp holds the same nodes
* still for their noise.
*
* pfd with lockwin and the pump leaf as its load (as the PFD bench's pfd_gain: code bc3..bc0,
* enabled, an ideal 10 uA into ibcp, vref and vx held at vdd/2), one reference edge at 2 ns
* and fb at the same edge of the delayed reference (fb_delay, the PFD's reference delay of
* this run): zero error, so UP and DN are both the reset pulse, the pump's on-time at lock.
* The reference delay: a rising ref lets one fin (Nd1n) discharge the MOS capacitor on rc,
* and the detector (Nd2, 3 : 1) fires r2 when rc crosses its threshold. Printed:
*   t_ref, t_r2      ref's and r2's rising crossings (vdd/2)
*   v_th, s_r2       rc at r2's crossing (the detector's threshold), r2's slope there
*   v_mid            rc half way through the ramp (from t_ref to t_r2)
*   q_up, q_dn       the integrals of v(up) and v(dn) over the cycle (V s): over vdd, the
*                    pulses' charge-equivalent widths, which a current-steering pump integrates
* Started from zero (uic) with the supplies ramped, 2.5 ps largest step (the PFD bench runs
* 5 ps; slopes want the finer step), as the PFD's bench (its operating point is singular at
* the models' internal nodes).
.include corner.inc
.include leaves.inc
.param fb_delay=310p
.param bc0=0
.param bc1=0
.param bc2=0
.param bc3=1

* half the supply, for the crossings below
Vhalf half 0 {vdd/2}
* ---- PFD, lockwin and the pump as load
Vdd_pfd vddp 0 PWL(0 0 200p {vdd})
Vdd_lw vddl 0 PWL(0 0 200p {vdd})
Vrstb rstb 0 PWL(0 0 200p {vdd})
Vref ref 0 PULSE(0 {vdd} 1.99n 20p 20p 1.98n 4n)
Vfb fbp 0 PWL(0 0 {1.99n+fb_delay} 0 {2.01n+fb_delay} {vdd} {2.99n+fb_delay} {vdd} {3.01n+fb_delay} 0)
Xpfd vddp 0 ref fbp rstb up upb dn dnb refd pfd
Xlw vddl 0 refd fbp up dn early late lockwin
Vdd_cp vddc 0 PWL(0 0 200p {vdd})
Vc0 c0 0 {bc0*vdd}
Vc1 c1 0 {bc1*vdd}
Vc2 c2 0 {bc2*vdd}
Vc3 c3 0 {bc3*vdd}
Xcp vddc 0 up upb dn dnb c0 c1 c2 c3 vddc ibcp vrefn vxn cp
Iibcp vddc ibcp 10u
Vvref vrefn 0 {vdd/2}
Vvx vxn 0 {vdd/2}
Cl_early early 0 0.5f
Cl_late late 0 0.5f
Cw_ref ref 0 {1f*wire}
Cw_fbp fbp 0 {1f*wire}
Cw_refd refd 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_early early 0 {1f*wire}
Cw_late late 0 {1f*wire}


.option method=trap
.tran 2.5p 3.5n 0 2.5p uic
.control
set num_threads=1
run
meas tran t_ref when v(ref)=v(half) rise=1 td=1.5n
meas tran t_r2 when v(xpfd.r2)=v(half) rise=1 td=1.5n
meas tran v_th find v(xpfd.rc) at=$&t_r2
let s_r2_a = t_r2 - 2.5e-12
let s_r2_b = t_r2 + 2.5e-12
meas tran s_r2_va find v(xpfd.r2) at=$&s_r2_a
meas tran s_r2_vb find v(xpfd.r2) at=$&s_r2_b
let s_r2 = (s_r2_vb - s_r2_va) / 5e-12
print s_r2
let t_mid = 0.5*t_ref + 0.5*t_r2
meas tran v_mid find v(xpfd.rc) at=$&t_mid
meas tran q_up integ v(up) from=1.8n to=3.5n
meas tran q_dn integ v(dn) from=1.8n to=3.5n
quit
.endc
.end
