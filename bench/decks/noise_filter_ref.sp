* noise_filter_ref: the loop filter's noise currents in the REF phase at lock (the Inskew
* noise bench, bench/noise.py).
*
* bias, the pump and gm connected as in the top, the phases at the REF phase's levels
* (phr = 1, phs = 0, hold = 0), the pump at the chosen code with UP and DN both on (as
* through the PFD's reset pulse at lock) and enabled. vx and vprop sit at vref's DC level
* (vref through a noiseless low-pass and a unity buffer, so vref's noise reaches gm only
* through its reference input inn, as in the loop, where C1 and C2 hold vx and vprop); vint
* is held at the lock point's level; gm's four hold capacitors c4n, c4nr, c4i, c4ir at the
* levels their loops left in the SW phase (noise_filter_sw.sp's operating point): what they
* hold is counted there.
*
* Noise analyses at 1 MHz, per device (its flicker generator and the rest, white):
*   i(vx)    the current into vx (the pump's, Gm,NEG's and what bias puts on them), A/rtHz;
*            its input is c4n's holder, so inoise / onoise is 1 / (outneg's current per volt
*            on c4n), the gain of what outneg's loop holds
*   i(vint)  the current into vint (Gm,INT's), input c4i's holder, likewise
*   v(vref)  vref's noise voltage from 100 kHz to 1 GHz (vref's RC filter and the ladder)
.include corner.inc
.include leaves.inc
.param vint=0.32
.param bc0=0
.param bc1=0
.param bc2=0
.param bc3=1
.param v_c4n=0.35
.param v_c4nr=0.35
.param v_c4i=0.3225
.param v_c4ir=0.32

vdd vdd 0 {vdd}
Xb vdd 0 0 vref vlo vmid vhi ibgm ibcp bias
Xcp vdd 0 up upb dn dnb c0 c1 c2 c3 en ibcp vref vx cp
Xgm vdd 0 vprop vref phr phs hold ibgm vx vint gm
Cw_vref vref 0 {1f*wire}
Cw_ibgm ibgm 0 {1f*wire}
Cw_ibcp ibcp 0 {1f*wire}
Cw_vx vx 0 {1f*wire}
Cw_vprop vprop 0 {1f*wire}
Cw_vint vint 0 {1f*wire}
* the pump on at the code: UP and DN both into vx
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Ven en 0 {vdd}
Vc0 c0 0 {bc0*vdd}
Vc1 c1 0 {bc1*vdd}
Vc2 c2 0 {bc2*vdd}
Vc3 c3 0 {bc3*vdd}
* the REF phase
Vphr phr 0 {vdd}
Vphs phs 0 0
Vhold hold 0 0
* vx and vprop at vref's DC level, noiseless; vint at the lock point
Rlp vref vlp 1meg noisy=0
Clp vlp 0 1
Elp vlq 0 vlp 0 1
Vh_vx vx vlq 0
Evp vprop 0 vlp 0 1
Vh_vint vint 0 {vint}
* gm's hold capacitors at their SW-phase levels
Vh_c4n xgm.c4n 0 {v_c4n} ac 1
Vh_c4nr xgm.c4nr 0 {v_c4nr}
Vh_c4i xgm.c4i 0 {v_c4i} ac 1
Vh_c4ir xgm.c4ir 0 {v_c4ir}
* the currents as voltages (1 V/A)
Hvx ivx 0 Vh_vx 1
Hvi ivint 0 Vh_vint 1
.nodeset v(vref)={vdd/2} v(vlo)={vdd*5/14} v(vmid)={vdd/2} v(vhi)={vdd*9/14}

* Sparse 1.3: ngspice's KLU breaks .noise (Inskew known-here notes)
* gminsteps=0: straight to source stepping where the direct solve fails. With gmin stepping
* first (it failed at ff) the filter's SW and REF decks took 37 and 20 s at ff, 5 and 13 s
* without; a point of the ring 6 to 8 s, 2 to 3 s without; the same noise to 6 digits
* (design runs at tt and ff)
.option sparse rshunt=1e10 itl1=1000 gminsteps=0
.control
set num_threads=1
op
print i(vh_vx) i(vh_vint) v(vref)
echo inskew_noise_of vx 1e6
noise v(ivx) vh_c4n lin 1 1meg 1meg 1
print all
echo inskew_noise_of vint 1e6
noise v(ivint) vh_c4i lin 1 1meg 1meg 1
print all
echo inskew_noise_of vref
noise v(vref) vh_c4n dec 4 100k 1g
setplot previous
print onoise_spectrum
quit
.endc
.end
