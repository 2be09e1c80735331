# Inskew review table

One line for each finding of the Inskew design review of the plan (DR1 to DR11), and for each
case of the second review of the plan (R2-1 to R2-5): the test or bench figure that guards
it, and its state now. "Not built yet" means the part that the guard runs on does not exist;
such a guard is on signoff/pending.

| ID | finding, in short | guarded by | state |
|---|---|---|---|
| DR1 | loss-of-reference detector fires at every lock | logic case: locked 10 us, clk_div skewed and jittered, flag never rises | not built yet (logic) |
| DR2 | reaction to a lost reference runs on the lost clock | logic cases: ref stopped high and low | not built yet (logic) |
| DR3 | one-sided band search leaves targets out of range | blocks lock_us over N = 12..18 with the vint clamp; logic case on a band boundary | not built yet (model, logic); band overlap measured by blocks overlap_pct |
| DR4 | Icp x R_eff drifts over corners, unseen by the trim | blocks icp_reff_v at each corner (pump unit current from gm's replica); rows bw_low, bw_high | TBD |
| DR5 | Gm offsets give a static phase error wider than the lock window | blocks spe_ps (one gm input pair), spe_max_ps over 16 seeds | TBD |
| DR6 | pump pulses start while SW still joins C1 to C2 | blocks lf_leak_pct at most 1 %; row ref_spur | TBD |
| DR7 | benches can print passing figures for dead runs | run checks in bench/spicerun.py; figures unprinted without full-swing oscillation or lock; planted fault ring_no_start caught by row fmin | TBD |
| DR8 | divider unsupervised and untested at its extremes | row div_range (blocks div_fmax_ratio); logic case: N rewritten while locked | TBD |
| DR9 | benches do not fit CI unless run side by side | measured 20 ns run of the top deck; CPU and wall time of each bench at each corner (README notes); CI under 60 min | TBD |
| DR10 | R and C move together, so the filter pole and zero move | row peaking; blocks lf_k1 and fz_mhz | lf_k1, fz_mhz TBD; peaking not built yet (model) |
| DR11 | bad register values are taken as given | logic case: out-of-range writes of N, band, code | not built yet (logic) |
