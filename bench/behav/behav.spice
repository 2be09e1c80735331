* Inskew behavioural bench models: ideal stand-ins for the leaves, with the leaves' ports.
*
* They close the loop before the transistor leaves exist, and stay as bench models: the loop
* bench can swap any leaf of spice/inskew.spice for its NAME_behav here (one at a time) to
* find which transistor leaf stops the loop from locking. They are not the product: no
* figure of a sign-off row comes from them.
*
* Logic levels are 0 and vdd; a "true" input is one above vdd/2. Smooth steps (tanh over
* about 5 mV) keep the Newton iterations of the analog solver easy.

* ---------------------------------------------------------------------------------------
* VCO: phase integrator. f = f0 + kvi (vint - vi0) + kvp (vprop - vp0), same for every band
* (the band inputs are ignored: f0 is the band's frequency at vi0). th counts cycles.
.subckt vco_behav vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ params: f0=4e9 kvi=2.5e9 kvp=0.85e9 vi0=0.35 vp0=0.35 sharp=8 th0=0
Bf th vss I = -1e-9*(f0 + kvi*(v(vint)-vi0) + kvp*(v(vprop)-vp0))
Cth th vss 1e-9
.ic v(th)={th0}
Bp0 ph0 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.000))))
Bp1 ph1 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.125))))
Bp2 ph2 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.250))))
Bp3 ph3 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.375))))
Bp4 ph4 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.500))))
Bp5 ph5 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.625))))
Bp6 ph6 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.750))))
Bp7 ph7 vss V = v(vdd)*0.5*(1+tanh(sharp*sin(6.283185307*(v(th)-0.875))))
.ends vco_behav

* ---------------------------------------------------------------------------------------
* Divider: XSPICE frequency divider by the instance parameter n (the code inputs n0..n4 are
* loaded but not decoded); rstb is not modelled. fb goes high for the first half of the count.
.subckt div_behav vdd vss ck n0 n1 n2 n3 n4 rstb fb params: n=16
Aad [ck] [ckd] adcdiv
Adv ckd fbd fdiv
Ada [fbd] [fb] dacdiv
Cn0 n0 vss 1f
Cn1 n1 vss 1f
Cn2 n2 vss 1f
Cn3 n3 vss 1f
Cn4 n4 vss 1f
Crs rstb vss 1f
.model adcdiv adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model fdiv d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model dacdiv dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends div_behav

* ---------------------------------------------------------------------------------------
* PFD: two D flip-flops with an AND reset (40 ps), ref through a 300 ps delay; refd out.
.subckt pfd_behav vdd vss ref fb rstb up upb dn dnb refd
Aar [ref fb rstb] [refa fba rsta] adcpfd
Adl refa refda dl300
Aff1 one refda nul rstx up_d upb_d ffpfd
Aff2 one fba nul rstx dn_d dnb_d ffpfd
Aan [up_d dn_d] rsti and40
Aor [rsti rstn] rstx or1
Ainv rsta rstn inv1
Aone one pull1
Anul nul pull0
Ada [up_d upb_d dn_d dnb_d refda] [up upb dn dnb refd] dacpfd
.model adcpfd adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model dl300 d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model ffpfd d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12)
.model and40 d_and(rise_delay=40e-12 fall_delay=40e-12)
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pull1 d_pullup
.model pull0 d_pulldown
.model dacpfd dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_behav

* ---------------------------------------------------------------------------------------
* Non-overlap: phr = ref and ref delayed 40 ps, phs = neither; complements alongside.
.subckt nonovl_behav vdd vss ref phr phrb phs phsb
Aar [ref] [refa] adcno
Adl refa refdl dl40
Aan [refa refdl] phrd and1
Anr [refa refdl] phsd nor1
Ai1 phrd phrbd inv1
Ai2 phsd phsbd inv1
Ada [phrd phrbd phsd phsbd] [phr phrb phs phsb] dacno
.model adcno adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model dl40 d_buffer(rise_delay=40e-12 fall_delay=40e-12)
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model nor1 d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dacno dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends nonovl_behav

* ---------------------------------------------------------------------------------------
* Pump: ideal current steering, I = i0 * 1.149^code from the code inputs; en gates both.
.subckt cp_behav vdd vss up upb dn dnb c0 c1 c2 c3 en ibcp vref vx params: i0=10e-6
Bcp vss vx I = i0*pow(1.149, (v(c0)>0.5*v(vdd))+2*(v(c1)>0.5*v(vdd))+4*(v(c2)>0.5*v(vdd))+8*(v(c3)>0.5*v(vdd)))
+ * 0.5*(1+tanh((v(en)-0.5*v(vdd))*200)) * 0.5*(tanh((v(up)-0.5*v(vdd))*200) - tanh((v(dn)-0.5*v(vdd))*200))
Rib ibcp vss 30k
.ends cp_behav

* ---------------------------------------------------------------------------------------
* Filter: ideal capacitors and switches (1 kohm on, 1 Tohm off).
.subckt dtlf_behav vdd vss vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref
C1 vx vss {227f*cscale}
C2 vprop vss {23f*cscale}
C3 vint vss {2p*cscale}
Bsw1 g1 vss V = (v(phs)>0.5*v(vdd) && v(hold)<0.5*v(vdd)) ? 1 : 0
S1 vx vprop g1 vss swb
Bpr gp vss V = v(preset)>0.5*v(vdd) ? 1 : 0
Bps vpre vss V = (v(vsel0)>0.5*v(vdd) && v(vsel1)<0.5*v(vdd)) ? v(vlo) : ((v(vsel1)>0.5*v(vdd) && v(vsel0)<0.5*v(vdd)) ? v(vhi) : v(vmid))
S2 vint vpre gp vss swb
S3 vx vref gp vss swb
S4 vprop vref gp vss swb
.model swb sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
.ends dtlf_behav

* ---------------------------------------------------------------------------------------
* Gm: two gated transconductances from one input difference.
.subckt gm_behav vdd vss inp inn phr phs hold ibgm outneg outint params: gmneg=100e-6 gmint=6.8e-6
Bw w vss V = 0.5*(1+tanh((v(phr)-0.5*v(vdd))*200)) * 0.5*(1-tanh((v(hold)-0.5*v(vdd))*200))
Bng outneg vss I = gmneg*(v(inp)-v(inn))*v(w)
Bin vss outint I = gmint*(v(inp)-v(inn))*v(w)
Rib ibgm vss 30k
.ends gm_behav

* ---------------------------------------------------------------------------------------
* Bias: ideal levels from vdd; the bias currents flow into the receivers' loads.
.subckt bias_behav vdd vss pd vref vlo vmid vhi ibgm ibcp
Ervf vref vss vdd vss 0.5
Emid vmid vss vdd vss 0.5
Elo vlo vss vdd vss 0.357143
Ehi vhi vss vdd vss 0.642857
Igm vdd ibgm 10u
Icp vdd ibcp 10u
.ends bias_behav

* ---------------------------------------------------------------------------------------
* Lock window: not modelled (outputs low); its inputs carry a small load.
.subckt lockwin_behav vdd vss ref fb up dn early late
Re early vss 1k
Rl late vss 1k
.ends lockwin_behav

* ---------------------------------------------------------------------------------------
* Quadrature generator: ideal buffers of ph0, ph2, ph4, ph6 and of ph1 (ck).
.subckt quad_behav vdd vss i0 i45 i90 i135 i180 i225 i270 i315 q0 q90 q180 q270 ck
Eq0 q0 vss i0 vss 1
Eq1 q90 vss i90 vss 1
Eq2 q180 vss i180 vss 1
Eq3 q270 vss i270 vss 1
Eck ck vss i45 vss 1
.ends quad_behav

* ---------------------------------------------------------------------------------------
* VCO held still: the ring's phases at fixed levels, the controls loaded by gates only. For
* the operating point that starts the analog leaves of the loop run (bench/loop.py).
.subckt vco_idle vdd vss vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
R0 ph0 vdd 10k
R1 ph1 vdd 10k
R2 ph2 vdd 10k
R3 ph3 vdd 10k
R4 ph4 vss 10k
R5 ph5 vss 10k
R6 ph6 vss 10k
R7 ph7 vss 10k
.ends vco_idle
