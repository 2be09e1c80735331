* Inskew top: the ten leaves wired as the Inskew architecture's block diagram.
*
* Not a listed cell: the benches .include it after the leaf netlist. Control inputs that the
* logic will drive (band, pump code, N, cp_en, hold, preset, vsel, the resets) are ports for
* now. Every net between leaves carries 1 fF x wire; each quadrature output carries its
* 10 fF strobe-path load. Nets inside the leaves carry their own 0.15 fF x wire.
*
* ports: vdd vss ref pd rstb n0..n4 b0..b2 c0..c3 cp_en hold preset vsel0 vsel1
*        q0 q90 q180 q270 early late
* pd powers the bias down; rstb = 0 holds the PFD and the divider reset.

.subckt inskew vdd vss ref pd rstb n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 c3 cp_en hold preset
+ vsel0 vsel1 q0 q90 q180 q270 early late

Xbias  vdd vss pd vref vlo vmid vhi ibgm ibcp bias
Xnov   vdd vss ref phr phrb phs phsb nonovl
Xpfd   vdd vss ref fb rstb up upb dn dnb refd pfd
Xlw    vdd vss refd fb up dn early late lockwin
Xcp    vdd vss up upb dn dnb c0 c1 c2 c3 cp_en ibcp vref vx cp
Xlf    vdd vss vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref dtlf
Xgm    vdd vss vprop vref phr phs hold ibgm vx vint gm
Xvco   vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
Xquad  vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q90 q180 q270 ck quad
Xdiv   vdd vss ck n0 n1 n2 n3 n4 rstb fb div

* wire loads between leaves (1 fF x wire)
Cw_vref  vref  vss {1f*wire}
Cw_vlo   vlo   vss {1f*wire}
Cw_vmid  vmid  vss {1f*wire}
Cw_vhi   vhi   vss {1f*wire}
Cw_ibgm  ibgm  vss {1f*wire}
Cw_ibcp  ibcp  vss {1f*wire}
Cw_ref   ref   vss {1f*wire}
Cw_phr   phr   vss {1f*wire}
Cw_phrb  phrb  vss {1f*wire}
Cw_phs   phs   vss {1f*wire}
Cw_phsb  phsb  vss {1f*wire}
Cw_fb    fb    vss {1f*wire}
Cw_up    up    vss {1f*wire}
Cw_upb   upb   vss {1f*wire}
Cw_dn    dn    vss {1f*wire}
Cw_dnb   dnb   vss {1f*wire}
Cw_refd  refd  vss {1f*wire}
Cw_vx    vx    vss {1f*wire}
Cw_vprop vprop vss {1f*wire}
Cw_vint  vint  vss {1f*wire}
Cw_ph0   ph0   vss {1f*wire}
Cw_ph1   ph1   vss {1f*wire}
Cw_ph2   ph2   vss {1f*wire}
Cw_ph3   ph3   vss {1f*wire}
Cw_ph4   ph4   vss {1f*wire}
Cw_ph5   ph5   vss {1f*wire}
Cw_ph6   ph6   vss {1f*wire}
Cw_ph7   ph7   vss {1f*wire}
Cw_ck    ck    vss {1f*wire}
Cw_early early vss {1f*wire}
Cw_late  late  vss {1f*wire}
Cw_q0    q0    vss {1f*wire}
Cw_q90   q90   vss {1f*wire}
Cw_q180  q180  vss {1f*wire}
Cw_q270  q270  vss {1f*wire}

* the strobe-path load of each quadrature phase (the specification: 10 fF a phase)
Cl_q0    q0    vss 10f
Cl_q90   q90   vss 10f
Cl_q180  q180  vss 10f
Cl_q270  q270  vss 10f
.ends inskew
