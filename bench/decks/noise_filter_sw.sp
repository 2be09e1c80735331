* noise_filter_sw: the loop filter in its SW phase, the noise it holds for the next cycle
* (the Inskew noise bench, bench/noise.py).
*
* bias, the pump (idle: UP and DN in its dump), gm and the filter (dtlf) connected as in the
* top, the phases held at the SW phase's levels (phs = 1, phr = 0, hold = 0, preset = 0):
* SW1 joins C1 (vx) to C2 (vprop), and gm's two null-sampling loops are closed (each output
* node on its hold capacitor, c4n and c4i, against its twin, c4nr and c4ir). vint is held at
* the lock point's level. The island vx, vprop has no DC path of its own in the circuit
* (SW1, the pump's off switches and gm's open window): a noiseless 10 Mohm resistor holds it
* at vref's DC level (vref through a noiseless low-pass, so vref's noise stays off it):
* 10 Mohm against C1 + C2 is a 2.5 us pole on the island's common level, far below the
* switch's differential mode; the first try at 1 Tohm left the island where the pump's
* off switches leak (0.23 V) and the noise analysis's operating point did not converge.
*
* Three integrated noise analyses, 100 kHz to 1 THz:
*   v(vprop, vx)   the share's kT/C: when SW1 opens, vprop keeps C1 / C12 of it (the bench)
*   v(c4n, c4nr)   what outneg's loop holds into the REF phase
*   v(c4i, c4ir)   what outint's loop holds into the REF phase
* Each prints onoise_total, V rms over the band: all white but for a part in 10^4 (the
* flicker generators' share of it in a design run at tt with ngspice's noise summary, which
* costs 15 s more and is left out), as each loop settles in well under a nanosecond.
.include corner.inc
.include leaves.inc
.param vint=0.32
.param bc0=0
.param bc1=0
.param bc2=0
.param bc3=1

vdd vdd 0 {vdd}
Xb vdd 0 0 vref vlo vmid vhi ibgm ibcp bias
Xcp vdd 0 up upb dn dnb c0 c1 c2 c3 en ibcp vref vx cp
Xlf vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref dtlf
Xgm vdd 0 vprop vref phr phs hold ibgm vx vint gm
* the top's wire between leaves
Cw_vref vref 0 {1f*wire}
Cw_ibgm ibgm 0 {1f*wire}
Cw_ibcp ibcp 0 {1f*wire}
Cw_vx vx 0 {1f*wire}
Cw_vprop vprop 0 {1f*wire}
Cw_vint vint 0 {1f*wire}
* the pump idle at the code, enabled
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vc0 c0 0 {bc0*vdd}
Vc1 c1 0 {bc1*vdd}
Vc2 c2 0 {bc2*vdd}
Vc3 c3 0 {bc3*vdd}
* the SW phase
Vphr phr 0 0
Vphrb phrb 0 {vdd}
Vphs phs 0 {vdd} ac 1
Vphsb phsb 0 0
Vhold hold 0 0
Vpre preset 0 0
Vs0 vsel0 0 0
Vs1 vsel1 0 0
* vint at the lock point; the island at vref's DC level through noiseless elements
Vvint vint 0 {vint}
Rlp vref vlp 1meg noisy=0
Clp vlp 0 1
Elp vlq 0 vlp 0 1
Rdc vprop vlq 10meg noisy=0
.nodeset v(vref)={vdd/2} v(vlo)={vdd*5/14} v(vmid)={vdd/2} v(vhi)={vdd*9/14} v(vprop)={vdd/2} v(vx)={vdd/2}

* Sparse 1.3: ngspice's KLU breaks .noise (Inskew known-here notes)
* gminsteps=0: straight to source stepping where the direct solve fails. With gmin stepping
* first (it failed at ff) the filter's SW and REF decks took 37 and 20 s at ff, 5 and 13 s
* without; a point of the ring 6 to 8 s, 2 to 3 s without; the same noise to 6 digits
* (design runs at tt and ff)
.option sparse rshunt=1e10 itl1=1000 gminsteps=0
.control
set num_threads=1
op
print v(vref) v(xgm.c4n) v(xgm.c4nr) v(xgm.c4i) v(xgm.c4ir) v(vprop) v(vx)
echo inskew_noise_of ktc
noise v(vprop, vx) vphs dec 4 100k 1t
print onoise_total
echo inskew_noise_of c4n
noise v(xgm.c4n, xgm.c4nr) vphs dec 4 100k 1t
print onoise_total
echo inskew_noise_of c4i
noise v(xgm.c4i, xgm.c4ir) vphs dec 4 100k 1t
print onoise_total
quit
.endc
.end
