# Inskew review table

One line for each finding of the Inskew design review of the plan (DR1 to DR11), and for each
case of the second review of the plan (R2-1 to R2-5): the test or bench figure that guards
it, and its state now. "Not built yet" means the part that the guard runs on does not exist;
such a guard is on signoff/pending.

| ID | finding, in short | guarded by | state |
|---|---|---|---|
| DR1 | loss-of-reference detector fires at every lock | logic case dr1_lor_quiet_while_locked: locked 10 us, clk_div skewed (137 ps, and on clk_ref's edge) and jittered (5, 20 ps rms), lor never rises, lock never falls | passes in make logic with the tt and ss fits of the circuits as they stood (fits from the lead's blocks runs, not committed; `make model` writes the committed ones) |
| DR2 | reaction to a lost reference runs on the lost clock | logic cases dr2_dr15_ref_stopped_low and _high: 2 us stop while locked; hold and lock cleared within 20 divided cycles, held frequency within 100 ppm, vint under 5 mV, lor cleared while the divider is reset, fresh search and lock | both pass in make logic with the tt and ss fits of the circuits as they stood (fits from the lead's blocks runs, not committed; `make model` writes the committed ones): hold 19 (low) and 18 (high) divided cycles after the last rising reference edge |
| DR3 | one-sided band search leaves targets out of range | blocks lock_us over N = 12..18 with the vint clamp; logic case dr3_target_on_band_boundary (target between two bands' vmid counts: one chosen, lock; a quarter of the gap from each: the nearer wins) | logic case passes in make logic with the tt and ss fits of the circuits as they stood (fits from the lead's blocks runs, not committed; `make model` writes the committed ones); blocks lock_us waits on the model; band overlap measured by blocks overlap_pct |
| DR4 | Icp x R_eff drifts over corners, unseen by the trim | blocks icp_reff_v at each corner (pump unit current from gm's replica); rows bw_low, bw_high | partly met: the pump's unit current comes from a replica of gm's input stage, but icp_reff_v still moves over corners (0.206 V tt, 0.241 V ss, 0.201 V ff; make check at commit d359421), +17 % at ss against the budget's +-2 %; listed as gm-replica on signoff/pending; the bandwidth rows wait on the model |
| DR5 | Gm offsets give a static phase error wider than the lock window | blocks spe_ps (one gm input pair) and spe_max_ps over 16 fixed seeds; project row static_phase_mismatch (at most 125 ps) | met at every corner (README results, make check at commit d359421) |
| DR6 | pump pulses start while SW still joins C1 to C2 | project row pump_leak (blocks lf_leak_pct at most 1 %); row ref_spur | met at every corner (README results, make check at commit d359421) |
| DR7 | benches can print passing figures for dead runs | run checks in bench/spicerun.py (exit code, fatal lines, stop time reached); frequencies only from full-swing cycles; loop figures only when locked; planted fault ring_no_start must fail row fmin; planted fault lock_stuck (the lock flag stuck high) must fail row logic_failures | met for ring_no_start: the fault is caught (faults check passed, make check at commit d359421); lock_stuck: with the patch applied to a scratch copy, make logic gives failures = 14 of 16 cases (signoff's fault entry for it is not yet in signoff/inskew.toml) |
| DR8 | divider unsupervised and untested at its extremes | row div_range (blocks div_fmax_ratio, tried at 1.1, 1.2 and 1.3 x the ring's top); logic case dr8_n_rewritten_relocks (16, then 12, then 18, each written while locked) | row div_range met at every corner (1.3); the logic case passes in make logic with the tt and ss fits of the circuits as they stood (fits from the lead's blocks runs, not committed; `make model` writes the committed ones) |
| DR9 | benches do not fit CI unless run side by side | measured 20 ns run of the top deck (make time-top); CPU and wall time of each bench at each corner (README notes); CI under 60 min | met: 83.6 s of CPU for 20 ns of the top deck at tt; the whole sign-off in about 24 min on 8 cores (README notes) |
| DR10 | R and C move together, so the filter pole and zero move | row peaking; blocks lf_k1 and fz_mhz | lf_k1 and fz_mhz printed at every corner (README results, make check at commit d359421); peaking waits on the model |
| DR11 | bad register values are taken as given | logic case dr11_bad_writes_refused: out-of-range writes of N, band, code, reserved CTRL bits, writes to read-only registers, while locked | passes in make logic with the tt and ss fits of the circuits as they stood (fits from the lead's blocks runs, not committed; `make model` writes the committed ones) |
| R2-1 | the lock window samples UP before UP can rise, so late feedback is never flagged | pfd brings out its delayed reference refd, which clocks lockwin's UP sample; project row lock_window_cases (blocks lockwin_ok: fb late and early by 150 ps, 400 ps and 1 ns on transistors) | met at every corner; lock_det's side waits on the logic |
| R2-2 | the four-stage ring can latch at power-up | project row ring_start_from_latch (blocks start_ns: start-up from the latched state, no external signal) | met at every corner: 4-fin keepers make the latched state unstable, so no start port was needed |
| R2-3 | gm's output-mirror mismatch can push the static phase error out of the lock window | project row static_phase_mismatch (blocks spe_max_ps over 16 seeds); lock_us with the worst seed's error | met: spe_max_ps 90 / 60 / 95 ps at tt / ss / ff, taken at the pump current the loop uses, after the ring's KVCO_P was lowered so that current stays at 30 to 38 uA (docs/failures.md); lock_us with the worst seed waits on the model (signoff/pending) |
| R2-4 | the pump dumps its off current into gm's reference | cp dumps into its own buffered copy of vref; project row filter_charge_transfer (blocks lf_q_ratio with the real bias, pump, gm and filter connected) | met at every corner |
| R2-5 | the band is fixed at start-up with too little range left for supply and temperature drift | a bench that chooses the band at one supply and temperature extreme, freezes it, and checks lock at the other | still open: not built (signoff/pending, band-drift) |
