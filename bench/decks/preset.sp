* preset: vint's preset from power-up through the trim's levels (design review R3-4).
*
* bias, dtlf and gm wired as in spice/inskew.spice, gm's outint on vint as its load. The
* supply ramps from 0 V over tramp; the logic holds preset, hold and vsel = vmid through its
* 64-cycle bias wait (wait cycles of 4 ns from the ramp's end), then steps vsel as the trim
* does, vmid, vlo, vhi and back to vmid, each for nstep cycles (the trim's settle of 32
* before each count). The pump is off (cp_en = 0 in these states) and stands out of the
* run; the reference's phases are held low (gm's windows are shut by hold whatever they do,
* and its offset loops sample in hold).
*
* Measures: vint, vref and the preset ladder's taps (dtlf's plo, pmid, phi) at the end of
* the bias wait (suffix w) and at the end of each step (1 to 4), where the next count would
* start; the bench (bench/blk_preset.py) reads vint's distance from the selected tap, and
* fits the time constant from the waveforms.
*
* Starts from zero (uic), as a power-up does.
.include corner.inc
.include leaves.inc
* the supply's ramp from 0 V (s)
.param tramp=100n
* the bias wait, in reference cycles after the ramp
.param wait=64
* each step of vsel, in reference cycles
.param nstep=32

.param tw={tramp + wait*4n}
.param ts1={tw + nstep*4n}
.param ts2={ts1 + nstep*4n}
.param ts3={ts2 + nstep*4n}
.param ts4={ts3 + nstep*4n}
.param tr=20p

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vpd pd 0 0
* the reference's phases held low; the pump's node vx carries C1 only
Vphr phr 0 0
Vphrb phrb 0 PWL(0 0 {tramp} {vdd})
Vphs phs 0 0
Vphsb phsb 0 PWL(0 0 {tramp} {vdd})
* the logic: preset and hold on throughout; vsel 00 (vmid) through the wait and the first
* step, 01 (vlo), 10 (vhi), then 00 again
Vpre preset 0 PWL(0 0 {tramp} {vdd})
Vhold hold 0 PWL(0 0 {tramp} {vdd})
Vs0 vsel0 0 PWL(0 0 {ts1} 0 {ts1+tr} {vdd} {ts2} {vdd} {ts2+tr} 0)
Vs1 vsel1 0 PWL(0 0 {ts2} 0 {ts2+tr} {vdd} {ts3} {vdd} {ts3+tr} 0)

Xbias vdd 0 pd vref vlo vmid vhi ibgm ibcp bias
Xlf   vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref dtlf
Xgm   vdd 0 vprop vref phr phs hold ibgm vx vint gm
* the pump's input diode stands for cp on ibcp (bias's replicas source into it)
Nibcp ibcp ibcp 0 0 nmos_lvt l=40n nfin=24
* wire loads between leaves (1 fF x wire), as the top
Cw_vref  vref  0 {1f*wire}
Cw_vlo   vlo   0 {1f*wire}
Cw_vmid  vmid  0 {1f*wire}
Cw_vhi   vhi   0 {1f*wire}
Cw_ibgm  ibgm  0 {1f*wire}
Cw_ibcp  ibcp  0 {1f*wire}
Cw_vx    vx    0 {1f*wire}
Cw_vprop vprop 0 {1f*wire}
Cw_vint  vint  0 {1f*wire}

* gear: the trapezoidal rule rang on the taps (a few fF behind kohms) at the 1 ns step by
* +-0.3 mV from one step to the next, at tt
.option method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000
.tran 10p {ts4} 0 1n uic

.meas tran viw find v(vint) at={tw}
.meas tran vrw find v(vref) at={tw}
.meas tran vmw find v(xlf.pmid) at={tw}
.meas tran vi1 find v(vint) at={ts1}
.meas tran vm1 find v(xlf.pmid) at={ts1}
.meas tran vi2 find v(vint) at={ts2}
.meas tran vl2 find v(xlf.plo) at={ts2}
.meas tran vi3 find v(vint) at={ts3}
.meas tran vh3 find v(xlf.phi) at={ts3}
.meas tran vi4 find v(vint) at={ts4}
.meas tran vm4 find v(xlf.pmid) at={ts4}
.meas tran vr4 find v(vref) at={ts4}

.control
run
quit
.endc
.end
