* noise_ring: the ring's device noise at one point of its cycle (the Inskew noise bench,
* bench/noise.py, runs it at twelve points a quarter cycle apart in all, a 48th apart).
*
* The ring and its loads as in noise_isf.sp. Every node that the ISF kicks reach is held at
* its voltage at this point of the cycle (from noise_isf's run): the phases ph0..ph7, the
* starving gate vg and the starved rails vsn and vsp; the rest (the followers and their
* bias, the head's mirror node vbp, the band lines, the quadrature chains) finds its own
* operating point around them. A device's noise then flows into the holding sources, and
* the output is their currents weighted by each node's ISF at this point (h_*, s/C):
*     out = sum over held nodes k of h_k i_k,
* the rate dx/dt of the output's time deviation that this point's noise gives. Its spectrum
* per device (ngspice's noise summary) gives each device's share with its correlations kept:
* a starved device carries its noise out of one node and into a rail, and both count.
* At 1 MHz (flicker and white) and 100 MHz (white). The output is a bench quantity, not a
* voltage: onoise_* are in 1/rtHz. Run alone at tt, a point on a rising edge of ph0.
.include corner.inc
.include leaves.inc
.param bb0=1
.param bb1=1
.param bb2=0
.param vint=0.32
.param v_ph0=0.35
.param v_ph1=0.6
.param v_ph2=0.05
.param v_ph3=0.0
.param v_ph4=0.35
.param v_ph5=0.7
.param v_ph6=0.1
.param v_ph7=0.7
.param v_vg=0.333
.param v_vsn=0.097
.param v_vsp=0.562
.param h_ph0=-1000
.param h_ph1=-500
.param h_ph2=300
.param h_ph3=500
.param h_ph4=1000
.param h_ph5=300
.param h_ph6=-300
.param h_ph7=-400
.param h_vg=-5800
.param h_vsn=560
.param h_vsp=-560
.param v_m_q0=0.7
.param v_m_q90=0.7
.param v_m_q180=0.0
.param v_m_q270=0.0
.param v_q0=0.0
.param v_q90=0.0
.param v_q180=0.7
.param v_q270=0.7
.param v_ck=0.0
.param v_o_d1=0.1
.param v_o_d3=0.7
.param v_o_d7=0.0
* 1: also each held node's own short-circuit noise current (the cross-check's sources)
.param node_currents=1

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

* the holding sources (the noise analysis's input is the first: its value does not enter)
Vh_ph0 ph0 0 {v_ph0} ac 1
Vh_ph1 ph1 0 {v_ph1}
Vh_ph2 ph2 0 {v_ph2}
Vh_ph3 ph3 0 {v_ph3}
Vh_ph4 ph4 0 {v_ph4}
Vh_ph5 ph5 0 {v_ph5}
Vh_ph6 ph6 0 {v_ph6}
Vh_ph7 ph7 0 {v_ph7}
Vh_vg xv.vg 0 {v_vg}
Vh_vsn xv.vsn 0 {v_vsn}
Vh_vsp xv.vsp 0 {v_vsp}
* the quadrature chains' and dummies' nodes, held with no weight
Vq_m_q0 xq.m_q0 0 {v_m_q0}
Vq_m_q90 xq.m_q90 0 {v_m_q90}
Vq_m_q180 xq.m_q180 0 {v_m_q180}
Vq_m_q270 xq.m_q270 0 {v_m_q270}
Vq_q0 q0 0 {v_q0}
Vq_q90 q90 0 {v_q90}
Vq_q180 q180 0 {v_q180}
Vq_q270 q270 0 {v_q270}
Vq_ck ck 0 {v_ck}
Vq_o_d1 xq.o_d1 0 {v_o_d1}
Vq_o_d3 xq.o_d3 0 {v_o_d3}
Vq_o_d7 xq.o_d7 0 {v_o_d7}
* out = sum h_k i_k: current-controlled voltage sources in series (each holding source's
* current is the noise the network pushes into its node)
H_ph0 s1 0 Vh_ph0 {h_ph0}
H_ph1 s2 s1 Vh_ph1 {h_ph1}
H_ph2 s3 s2 Vh_ph2 {h_ph2}
H_ph3 s4 s3 Vh_ph3 {h_ph3}
H_ph4 s5 s4 Vh_ph4 {h_ph4}
H_ph5 s6 s5 Vh_ph5 {h_ph5}
H_ph6 s7 s6 Vh_ph6 {h_ph6}
H_ph7 s8 s7 Vh_ph7 {h_ph7}
H_vg s9 s8 Vh_vg {h_vg}
H_vsn s10 s9 Vh_vsn {h_vsn}
H_vsp out s10 Vh_vsp {h_vsp}
* each holding source's current alone (1 V/A), for the cross-check's sources: the
* short-circuit noise current of each node at this point
Hi_ph0 i_ph0 0 Vh_ph0 1
Hi_ph1 i_ph1 0 Vh_ph1 1
Hi_ph2 i_ph2 0 Vh_ph2 1
Hi_ph3 i_ph3 0 Vh_ph3 1
Hi_ph4 i_ph4 0 Vh_ph4 1
Hi_ph5 i_ph5 0 Vh_ph5 1
Hi_ph6 i_ph6 0 Vh_ph6 1
Hi_ph7 i_ph7 0 Vh_ph7 1
Hi_vg i_vg 0 Vh_vg 1
Hi_vsn i_vsn 0 Vh_vsn 1
Hi_vsp i_vsp 0 Vh_vsp 1
Vnc nc_flag 0 {node_currents}

* Sparse 1.3: ngspice's KLU breaks .noise (Inskew known-here notes)
* gminsteps=0: straight to source stepping where the direct solve fails. With gmin stepping
* first (it failed at ff) the filter's SW and REF decks took 37 and 20 s at ff, 5 and 13 s
* without; a point of the ring 6 to 8 s, 2 to 3 s without; the same noise to 6 digits
* (design runs at tt and ff)
.option sparse rshunt=1e12 gminsteps=0
.control
set num_threads=1
op
if v(nc_flag) > 0.5
  set inskew_nodes = 1
end
noise v(out) vh_ph0 lin 1 1meg 1meg 1
echo inskew_noise_at 1e6
print all
noise v(out) vh_ph0 lin 1 100meg 100meg 1
echo inskew_noise_at 1e8
print all
* each node's short-circuit noise current at 100 MHz (A/rtHz), for the cross-check
if $?inskew_nodes
echo inskew_node_currents
  noise v(i_ph0) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph1) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph2) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph3) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph4) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph5) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph6) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_ph7) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_vg) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_vsn) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
  noise v(i_vsp) vh_ph0 lin 1 100meg 100meg
  print onoise_spectrum
end
quit
.endc
.end
