# Inskew review table

One line for each finding of the Inskew design review of the plan (DR1 to DR11), each case of
the second review of the plan (R2-1 to R2-5), each finding of the review of the first loop
(L1 to L10), of the review of the plan for logic, model, wire loads and flow (DR12 to
DR16), of the review of the calibrated loop (R3-1 to R3-7) and a finding on quadrature spacing over dies (Q1): the test or bench figure that guards it, and its state now. "Not built yet" means the
part that the guard runs on does not exist; such a guard is on signoff/pending. "README
results" means the table of results in the README, which names the run that made each
figure. The figures quoted below come from the sign-off run at commit bfa0597 (make check through
.ci/run on a clean clone) unless a line names another run; the README's results and docs/datasheet.md now come
from the sign-off run at commit 7bb16c3.

| ID | finding, in short | guarded by | state |
|---|---|---|---|
| DR1 | loss-of-reference detector fires at every lock | logic case dr1_lor_quiet_while_locked: locked 10 us, clk_div skewed (137 ps, and on clk_ref's edge) and jittered (5, 20 ps rms), lor never rises, lock never falls | passes in the logic bench of the sign-off run (16 of 16 cases; fits tests/cases/fit_tt.json and fit_ss.json from make model at commit a385568, trim target 192) |
| DR2 | reaction to a lost reference runs on the lost clock | logic cases dr2_dr15_ref_stopped_low and _high: 2 us stop while locked; hold and lock cleared within 20 divided cycles, held frequency within 100 ppm, vint under 5 mV, lor cleared while the divider is reset, fresh search and lock | both pass (make logic with the fits of make model at commit d794575, after nonovl's REF window of its own width, design review R3-7: a reference stopped high now ends its REF phase and shares once, as a stopped-low one does) |
| DR3 | one-sided band search leaves targets out of range | blocks lock_us over N = 12..18 (the logic with the model, vint clamped); logic case dr3_target_on_band_boundary; band overlap, blocks overlap_pct | met: every N locks at every corner (row lock_time, README results); the logic case passes in the logic bench of the sign-off run (16 of 16 cases; fits tests/cases/fit_tt.json and fit_ss.json from make model at commit a385568, trim target 192); overlap 53.7 / 57.7 / 43.5 % at tt / ss / ff |
| DR4 | Icp x R_eff drifts over corners, unseen by the trim | blocks icp_reff_v at each corner (pump unit current from gm's replica); rows bw_low, bw_high | met for the bandwidth: icp_reff_v 0.207 / 0.220 / 0.212 V at tt / ss / ff (+6 % at ss), and rows bw_low and bw_high hold at every corner and N (README results); the spread from die to die is measured by the spread bench (R3-1): Icp x R_eff 64.0 / 44.1 / 74.4 % rms over 16 seeds, the replica's ibcp 30.5 / 26.8 / 33.9 % (python3 bench/inskew_bench.py spread at commit ec14a17, tt / ss / ff); open, signoff/pending bw_mismatch_low and _high |
| DR5 | Gm offsets give a static phase error wider than the lock window | blocks spe_ps (nominal); spread spe_max_ps over 16 fixed seeds (moved from blocks, the same runs); project row static_phase_mismatch (at most 125 ps) | met at every corner: worst seed 29.8 / 27.2 / 28.5 ps (python3 bench/inskew_bench.py spread at commit ec14a17, tt / ss / ff) |
| DR6 | pump pulses start while SW still joins C1 to C2 | project row pump_leak (blocks lf_leak_pct at most 1 %); row ref_spur | met at every corner (README results) |
| DR7 | benches can print passing figures for dead runs | run checks in bench/spicerun.py (exit code, fatal lines, stop time reached); frequencies only from full-swing cycles; loop figures only when locked; planted faults ring_no_start (must fail row fmin) and lock_stuck (must fail row logic_failures) | both faults are signoff [[fault]] entries; their state is the faults line of the sign-off run named in the README results |
| DR8 | divider unsupervised and untested at its extremes | row div_range (blocks div_fmax_ratio, tried at 1.1 x the ring's top); logic case dr8_n_rewritten_relocks | row div_range met at every corner (README results); the logic case passes in the logic bench of the sign-off run (16 of 16 cases; fits tests/cases/fit_tt.json and fit_ss.json from make model at commit 57f8f58, C3 = 4.5 pF, trim target 192) |
| DR9 | benches do not fit CI unless run side by side | make time-top; CPU and wall time of each bench at each corner (README notes); the whole sign-off under 60 min on 8 cores | met: the whole of .ci/run took 33 min 12 s on 8 cores, every bench inside its budget a corner: blocks 375 / 346 / 407 s of CPU, loop 983 / 937 / 1117 s, noise 243 / 223 / 257, quad 186 / 172 / 186, spread 233 / 208 / 287 at tt / ss / ff (make check at commit fd8d2e5) |
| DR10 | R and C move together, so the filter pole and zero move | row peaking; blocks lf_k1, fz_mhz_nXX; dtlf C3 (4.5 pF, docs/failures.md) | met: peaking at most 0.95 dB at every corner and N (make check at commits 281192a and 342d016, the same figures); C3 is now 4.5 pF (docs/failures.md, dtlf) |
| DR11 | bad register values are taken as given | logic case dr11_bad_writes_refused: out-of-range writes of N, band, code, reserved CTRL bits, writes to read-only registers, while locked | passes in the logic bench of the sign-off run (16 of 16 cases; fits tests/cases/fit_tt.json and fit_ss.json from make model at commit 57f8f58, C3 = 4.5 pF, trim target 192) |
| R2-1 | the lock window samples UP before UP can rise, so late feedback is never flagged | pfd brings out its delayed reference refd, which clocks lockwin's UP sample; project row lock_window_cases (blocks lockwin_ok: fb late and early by 150 ps, 400 ps and 1 ns on transistors) | met at every corner (README results); lock_det counts the lock window's flags (logic cases of lock from reset) |
| R2-2 | the four-stage ring can latch at power-up | project row ring_start_from_latch (blocks start_ns: start-up from the latched state, no external signal) | met at every corner: 4-fin keepers make the latched state unstable, so no start port was needed |
| R2-3 | gm's output-mirror mismatch can push the static phase error out of the lock window | project rows static_phase_mismatch and static_phase_supply_ends (spread spe_max_ps, spe_max_ends_ps: gm's 16 seeds on the nominal bias and pump); static_phase_die (spread spe_die_max_ps: each die's own model, bias, gm and cp mismatched); lock_time_mismatch (spread lock_us_seed_max: the logic with the worst dies' models); blocks' lock_us takes the nominal circuit's error | gm alone met: 29.8 / 27.2 / 28.5 ps at tt / ss / ff, 30.7 / 27.2 / 28.5 ps at the supply ends; the whole die open at ff: 87.7 / 52.4 / 242 ps, and the worst die never holds lock at N = 12 at ff (7.45 / 8.25 us at tt / ss) (python3 bench/inskew_bench.py spread at commit ec14a17, tt / ss / ff; signoff/pending) |
| R2-4 | the pump dumps its off current into gm's reference | cp dumps into its own buffered copy of vref; project row filter_charge_transfer (blocks lf_q_ratio with the real bias, pump, gm and filter connected) | met: 0.978 / 0.972 / 0.977 at tt / ss / ff, after gm's repair (0.928 at tt with the first CDS gm; docs/failures.md, bias and gm) |
| R2-5 | the band is fixed at start-up with too little range left for supply and temperature drift | blocks drift figures (bench/blk_drift.py); project rows drift_supply, drift_temperature; logic cases l4_drift_beyond_range_relocks, l4_small_drift_keeps_lock | open: drift_supply +21.9 / -49.1 / +33.1 mV and drift_temperature -44.7 / -49.1 / -119.6 mV of margin at tt / ss / ff (make check at commits 281192a and 342d016, the same figures) (signoff/pending; analysis and one attempt: docs/attempts/drift.md); the logic relocks after lost lock (both logic cases pass) |
| L1 | the trim counts a gain that does not set the bandwidth | blocks kpki_nXX and kpki_spread_pct (KVCO_P / KVCO_I at every N's lock point and the supply ends), kpch_min, kpch_max (KVCO_P over the trim's chord); project rows kvco_ratio_spread, kp_over_chord_low, kp_over_chord_high; rows bw_low, bw_high | met: the ring's summing followers make the ratio 1/5 by construction; spread 0.64 / 0.95 / 0.55 % at tt / ss / ff (0.266 / 0.247 / 0.201 before the repair); KVCO_P over the chord 0.199 to 0.223 (make check at commits 281192a and 342d016, the same figures) |
| L2 | the pump's dump node cannot hold through a long pulse | project row pump_charge_width (blocks cp_q_err_pct: UP-only and DN-only pulses of 0.5 to 3.5 ns at codes 0, 9 and 15) | met: 0.38 / 0.73 / 0.34 % at tt / ss / ff (make check at commits 281192a and 342d016, the same figures); the model also takes the measured charge gain (model_q_gain_up, _dn) |
| L3 | the lock window rests on an absolute resistor | project rows lock_window_cases_rc_apart (blocks lockwin_ok_rc) and pump_leak_rc_apart (lf_leak_pct_rc), R and C apart inside +-20 % | met: 6 of 6 cases and 0.0097 / 0.022 / 0.053 % at tt / ss / ff (make check at commits 281192a and 342d016, the same figures); the delays are MOS-only (docs/failures.md) |
| L4 | a band chosen at start-up has no relock, and the tuning curves are flat below 0.25 V | project rows drift_supply, drift_temperature (bench/blk_drift.py); seq relocks after lost lock; logic cases l4_drift_beyond_range_relocks, l4_small_drift_keeps_lock | relock met (both logic cases pass); the drift rows are open, see R2-5 (signoff/pending) |
| L5 | one sub-run's convergence stop kills every figure of a bench | the retry ladder in bench/spicerun.py (step x 1, 0.8, 0.6, 0.4, then gear, then gear with a looser reltol), used by every bench; runs at points off the corners | in use: in the sign-off run (make check at commits 281192a and 342d016, the same figures) lf_timing and lf_transfer_amp (blocks and the loop's fit) and the loop's open-loop and closed-loop runs at ff finished at the second rung (4 ps); the first rung's stop at ff has no cause found after twelve option sets (docs/failures.md, bench time) |
| L6 | the ring's power leaves the jitter row unproven | rows jitter, jitter_stretch (the noise bench: the ring's ISF from charge kicks, each source's noise from .noise at its bias points, the hybrid model with the corner's fit; make noise); the cross-check of a free-running ring with seeded noise; fault follower_noise | open: the row is measured and unmet, 5.93 / 5.63 / 7.12 ps at tt / ss / ff (design runs at commit c3142db); the ring's own devices give 1.15 / 1.68 / 0.80 ps of it, so its power was not the route (docs/attempts/jitter.md); gm's null sampling sets it; attempt 2 (the followers at 4 x) kept, attempt 1 (gm's averaged offset loops) reverted for the loop's rows; pending |
| L7 | benches are Python strings, not decks | each deck in bench/decks/ runs alone with ngspice -b at tt (a test) | open: not built yet (the plain decks are the next issue's work) |
| L8 | static phase error under mismatch has 2 % margin at the top of the supply | project rows static_phase_mismatch and static_phase_supply_ends (spread bench) | met: gm's correlated double sampling; worst seed at the supply ends 30.7 / 27.2 / 28.5 ps at tt / ss / ff against 125 (python3 bench/inskew_bench.py spread at commit ec14a17, tt / ss / ff) |
| L9 | gm's integral output stalls near the top of vint's range | project rows gmint_over_vint_low and _high (blocks gmint_min_rel, gmint_max_rel over vint 0.15 to 0.55 V); the model takes gm's measured I-V (DR16) | met: 0.947 to 1.012 / 0.904 to 1.013 / 0.961 to 1.013 at tt / ss / ff |
| L10 | the ring's range does not survive the layout stand-in | project row fmax_wire2 (blocks fmax_w2_ghz at every corner); make wireload (docs/wireload.md): every row of the blocks, loop, noise, quad and spread benches at wire = 1 and 2; project row pfd_reset_pulse (blocks pfd_reset_ps, 30 to 60 ps) | met: fmax_wire2 7.50 / 5.42 / 9.91 GHz at tt / ss / ff (at least 4.5; make wireload at commit 7b812a5). The wire-load study's misses at wire = 2: the PFD's reset pulse was 74.8 ps at ss, fixed in the circuit (the reset loop at four times its size with a MOS-capacitor delay: 58.4 ps at ss at wire = 2, 34.5 to 54.6 ps at wire = 1, wider margins at both ends; docs/failures.md, pfd); jitter at ss rises from 4.77 to 5.57 ps, over its row, not fixed (the jitter row's own miss, pending); model_error at ff 9.1 to 18.2 %, met |
| DR12 | two readings of R_eff disagree at ff | project row reff_readings (blocks reff_readings_pct: R_eff from k1 at a 10 mV step against Gm,NEG's charge per REF window); blocks prints k1 and a at 10 and 40 mV | met: 2.4 / 3.5 / 1.7 % at tt / ss / ff (make check at commits 281192a and 342d016, the same figures); the model takes R_eff from the measured per-update transfer, and a from the filter's REF phases after the first (3.05e-3 / 1.86e-3 / 4.99e-3): the first REF phase after the preset carries gm's start-up transient, which had made the 10 mV reading 41 % high at tt (model_error attempt 1; docs/failures.md, The model and the logic bench) |
| DR13 | a trim that counts vprop levels cannot fit the lock time | the trim counts vint at vlo and vhi (256 cycles); logic case dr13_trim_over_count_phases_ss; rows bw_low, bw_high at ss and ff | met: the logic case passes in the logic bench of the sign-off run (16 of 16 cases; fits tests/cases/fit_tt.json and fit_ss.json from make model at commit 57f8f58, C3 = 4.5 pF, trim target 192); bandwidth rows in README results |
| DR14 | model_err compares start frequencies, not dynamics | loop prints start_f_tr_ghz, start_f_model_ghz, model_f_offset_ppm and model_err_pct; the model starts at the transistor run's open-loop frequency, measured with the filter running (commit 4a92634), and the transistor run starts where the model does: start clamps hold vprop on vref and vint on its start value until the divider leaves reset (commit bfa0597) | met: model_error 9.1 / 2.1 / 9.6 % at tt / ss / ff (make check at commits 281192a and 342d016, the same figures), after three recorded attempts (docs/attempts/model_error.md): KVCO_P of the band the logic chose, a over the later REF phases, the loop deck's bias levels from the solved operating point, and the reference a cycle ahead of the first edge the PFD answers. Since then: at tt model_error is 20.08 % (make wireload at commit 7b812a5): the transistor loop's trajectory moves with the time step (static phase error +7.0 / -2.1 / -7.4 ps at 5 / 4 / 3.2 ps, the same deck), and tt then ran at the 4 ps rung after a convergence stop (20.08 %), at the 3 ps rung with nonovl's own window (22.35 %, make check at commit be2bbf7). In make check at commit fbaed60 (the pump and bias of R3-1's attempt 4) tt ran at 4 ps and model_error is 11.16 / 1.83 / 10.02 % at tt / ss / ff: met, and off pending. The cause stays: the trajectory is not converged in the time step, so the figure moves with the rung a run lands on (docs/failures.md, The loop) |
| DR15 | after a lost reference the hold comes about 25 x too late for vprop | project row sw_phase_timeout (blocks nonovl_sw_ps, the wider SW phase with the reference held low and held high); blocks nonovl_high_phr_ns; logic cases dr2_dr15_ref_stopped_low and _high | met: SW phase 1.47 / 1.58 / 1.41 ns at tt / ss / ff (at most 2), the REF window with the reference held high 1.89 / 2.05 / 1.79 ns (it closes by itself, R3-7) (make check at commit fbaed60); both logic cases pass (see DR2). docs/datasheet.md (make datasheet) states the held frequency as measured, under Loss of reference |
| DR16 | pull-in is limited by gm's slew, which the model lacks | blocks lock_us_gm_curve against lock_us_gm_linear at the N with the highest lock vint; the model takes gm's DC I-V of +-0.3 V | in use: lock_us_gm_curve against lock_us_gm_linear at tt (6.65 against 6.49 us), ss (7.61 against 6.97) and ff (6.50 against 6.34) (make check at commits 281192a and 342d016, the same figures); lock_time met with the curve |
| R3-1 | the bandwidth rows hold only on nominal devices | the spread bench (bench/spread.py, make spread: every device of bias, gm and cp with delvtrand, sigma 10 mV, 16 fixed seeds; each die's Icp(code), k1 and a through the model with the code the RTL picks at N = 12..18); project rows bw_mismatch_low, bw_mismatch_high, peaking_mismatch, static_phase_die, lock_time_mismatch; icpreff_sigma_pct | four attempts (docs/attempts/bw_mismatch.md); kept: the pump's current path and bias's replica and core in degenerated unit devices. Met: least bandwidth over 16 dies and N 8.45 / 8.17 / 7.51 MHz at tt / ss / ff, peaking 0.69 / 0.50 / 1.02 dB, the dies' static phase error 22.2 / 19.6 / 23.0 ps, lock with the worst die 6.82 / 7.62 / 6.48 us. Unmet, pending: greatest bandwidth 17.2 / 14.3 / 20.2 MHz (limit 13), on gm's own Gm,NEG spread (R_eff 10.8 / 5.2 / 16.8 % rms); Icp x R_eff 13.4 / 8.9 / 19.8 % rms (60.7 / 48.9 / 67.7 at commit d53ed71) (make check at commit fbaed60) |
| R3-2 | a frozen band cannot hold lock across the rating, and every loss is a full relock | rows drift_supply, drift_temperature | unmet, pending (a later issue's) |
| R3-3 | the ring's gain collapses at the ends of vint's span, where drift puts the lock point | not built yet: KVCO_P over the chord at the span's ends; seen here off the corners: kp_over_chord 0.224 to 0.244 at the cold points of the rating (blocks at 16 points off the corners, design runs at commits 5e46fc1 and f4f19b3; the closing note of issue 13 lists them) | open (a later issue's) |
| R3-4 | the trim's preset settles ten times slower than stated, and the model presets at once | project row preset_settle_mv (blocks, bench/blk_preset.py: vint's greatest distance from its level at each trim count start, vsel stepped vmid, vlo, vhi, vmid for 32 cycles on bias, dtlf and gm's outint); preset_powerup_mv at the end of the bias wait; the model's preset takes preset_tau_ns | met: 0.0052 / 0.16 / 0.0001 mV at tt / ss / ff (at most 0.5), tau 13.4 / 18.4 / 7.9 ns (make check at commit fd8d2e5); off the corners at most 0.33 mV (ss, 0.665 V, -40 C, after the mid gate went from 12 to 24 fins: 0.97 mV before; blocks, design runs at commits 5e46fc1 and f4f19b3) |
| R3-5 | on a lost reference the pump stays on in the circuit; the model switches it off | ctrl's cp_en = seq's cp_en AND NOT lor; logic case r3_5_pump_off_on_lost_reference (fault pump_on_lost_ref); project row holdover_ppm (blocks, bench/blk_hold.py); the logic cases of a lost reference take the measured drift | cp_en gated (the case passes); holdover_ppm 69.2 / 64.0 / 161.7 ppm at tt / ss / ff, the reference stopped low and high one run since R3-7's window (make check at commit fbaed60; 72.5 / 65.7 / 159.1 at be2bbf7 before the pump and bias of R3-1's attempt 4; before, stopped low / high, 73.7 / 126, 67.2 / 23.9, 161.8 / 359 at commit d53ed71): unmet at ff, pending (docs/attempts/holdover.md, attempt 4); both logic cases of a lost reference pass |
| R3-6 | one sub-run's operating point still costs every figure of a bench (L5 incomplete) | bench/spicerun.py's ladder: operating-point rungs in a fixed order (no first guesses, a 1 pS shunt on every node with and without them, source stepping, a start from the circuit settled after a supply ramp of 600 ns, or 2.4 us where that has not settled); sr.subrun: a sub-run that still fails leaves only its own figures unprinted and the bench exits 1; benches at any point of the rating (inskew_bench.py --vdd, --temp, --rscale, --cscale) | in use: blocks at 16 points of the rating off the corners (each process with each supply end crossed with each temperature end, less the ss and ff corners themselves, and R and C apart both ways; design runs at commit f4f19b3, the circuits of make check at fd8d2e5, one thread a run): 14 points printed all 291 figures, 0 to 4 runs of each finishing at a lower rung; at ss, 0.665 V, -40 C and ss, 0.735 V, -40 C the holdover sub-run failed after the whole ladder (no Newton, gmin or source-stepping solution, and the pump's filtered copy nodes still moving after the 2.4 us ramp), so those two points printed 261 figures without holdover_ppm and the bench exited 1 (signoff/pending, rating-holdover-unprinted); misses at those points are on pending (holdover_ppm, rating-kp-over-chord, the drift rows) |
| R3-7 | the bandwidth follows the reference's duty cycle | nonovl's REF phase a window of its own width from the reference's rising edge (a latch and a MOS timer, spice/nonovl.spice), the SW phase after it; blocks phr_ns_d45, phr_ns_d55, nonovl_duty_pct (bench/blk_pfd.py, nonovl at 45 and 55 % duty); project rows bw_duty_low, bw_duty_high, peaking_duty (the model with the window measured at each duty, the band and code the logic picks, N = 12..18); one transistor loop at 45 % duty at ss (a design run) | met: the window 1.898 / 2.061 / 1.795 ns at tt / ss / ff moves by at most 0.023 % at 45 and 55 % duty; bandwidth at 45 and 55 % duty 9.97 to 11.11 / 9.50 to 11.02 / 9.18 to 10.53 MHz, peaking 0.56 / 0.43 / 0.79 dB, the same as at 50 % to 0.01 MHz (make check at commit fbaed60); the loop at 45 % duty at ss locked, 47.1 ppm, static phase error -6.7 ps, spur -72.7 dB (python3 bench/inskew_bench.py loop --corner ss --duty 0.45, a design run at commit cea40c3) |
| Q1 | one set of 16 dies did not bound quad_spacing; a second read 4.315 ps at ss | quad bench, 32 dies of two generators | met: 2.74 / 2.62 / 2.56 ps at tt / ss / ff, unit devices (make check at commit 7bb16c3) |
