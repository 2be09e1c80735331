# drift_supply and drift_temperature: a band frozen across the rating

Project rows (design review L4, second review case 5; signoff/inskew.toml): the band the
search chooses at one end of the supply range (0.665 / 0.735 V) or of the temperature range
(-40 / 125 C) is frozen, and the vint that N x fref needs at the other end must lie inside
vint's useful span, 0.2 to 0.5 V (bench/blk_drift.py). Both rows are unmet: margins
drift_supply +21.9 / -49.1 / +33.1 mV and drift_temperature -44.7 / -49.1 / -119.6 mV at
tt / ss / ff (make check at commit 21fe49e; the same at 6ec904a).

## Analysis

- What misses: at ss the supply drift, and at every corner the temperature drift. The ring
  moves about 15 % between -40 and 125 C at one supply (a band's whole vint span covers about
  as much), so a band chosen with vint near one end of the span at one temperature needs vint
  past the other end at the other temperature.
- What holds meanwhile: lock is watched, and the logic relocks through a fresh band search
  when it is lost (logic cases l4_drift_beyond_range_relocks and l4_small_drift_keeps_lock,
  make logic: 16 cases, 0 failures at commit 57f8f58 with the fits regenerated there). So a
  drift beyond a band's span costs a relock of at most the lock time (lock_time row), not a
  stuck loop; the rows ask for more, no relock at all inside the rating.
- Routes, in the order they would be tried: (1) the band search picks the band whose vint at
  lock lies nearest the middle of the span, not the count nearest 128 at vmid (a change of
  rtl/band_search.sv and of the drift bench's rule, which follows the RTL's); it gains at
  most half the span's asymmetry; (2) a wider useful span per band (the ring's followers
  linear and Gm,INT holding down to 0.15 V, design review L9), which is a ring and gm
  redesign; (3) a temperature-tracking band step (the sequencer re-running the search
  between bursts), which is a change of the product's behaviour for the DRAM PHY and needs
  the specification's owner.

The issue on logic, model and corners spent its attempts on the bandwidth, model and
bench-time figures first; attempt 1 below is the first on these rows. The rows stay on
signoff/pending with their figures until three recorded attempts or a fix.

## What sets the miss (design runs at commit 281192a)

Runs: the ring bench's tuning and figures and the drift figures (blk_vco.tuning,
blk_vco.figures, blk_drift.figures, the functions the blocks bench's ring part calls), driven
at one corner outside signoff through spicerun.corner_env, one ngspice thread a run; and the
ring at fixed vint (0.2 V, vdd/2, 0.5 V) and vprop = vdd/2 at -40, 25, 90 and 125 C at the
corner's supply, for the bands the drift chooses (blk_vco's sized runs, 50 steps a cycle or
more). These runs gave the margins of commit 21fe49e again: supply +21.9 / -49.1 / +33.1 mV,
temperature -44.7 / -49.1 / -119.6 mV at tt / ss / ff.

- The ring's temperature coefficient. At fixed vint = vmid the ring falls with temperature
  (mobility wins over threshold at these overdrives): f(125 C) / f(-40 C) is 0.847 / 0.854 /
  0.865 / 0.873 for bands 2 / 3 / 5 / 7 at tt (0.7 V), 0.862 / 0.869 / 0.880 / 0.884 for
  bands 1 / 2 / 4 / 5 at 0.665 V with the ss process; not linear: -40 to 25 C gives 55 to
  60 % of the fall (band 3 at tt: 4.531, 4.177, 3.957, 3.869 GHz at -40, 25, 90, 125 C).
- The span. vint 0.2 to 0.5 V moves the band about -12 to -17 % and +13 to +27 % around its
  vmid frequency, and its upper part shrinks when hot: band 3 at tt -16.0 / +20.3 % at -40 C,
  -16.6 / +16.9 % at 25 C, -15.4 / +12.6 % at 125 C; band 2 at ss -12.6 / +25.6 % at -40 C,
  -14.2 / +15.8 % at 125 C.
- The band's placement: adjacent bands are 14 to 15 % apart at vmid (band 2 / band 3 at tt,
  25 C: 1.146), so N x fref sits up to about 7 % from the chosen band's vmid frequency. At
  the worst cases of the rows: tt, N = 18, band 3 chosen at -40 C, 4.5 GHz is 0.7 % below its
  vmid frequency; ss, N = 18, band 2 chosen at -40 C, 4.5 % above; ff, N = 18, band 4 chosen
  at -40 C, 1.1 % above.
- Shares. At tt the miss is the temperature coefficient: after the 14.6 % fall, 4.5 GHz lies
  16.3 % above band 3's vmid frequency at 125 C (the placement takes 0.7 % off), where the
  span gives +12.6 %. At ss, 13.2 % of fall plus 4.5 % of placement against +15.8 % of span at
  125 C. The fall alone is about the whole span's upper half when hot, so the temperature
  coefficient is the largest part everywhere, the span's shrinking when hot the second, the
  placement the smallest at N = 12 and 18 (up to about 7 % at other N, which the rows do not
  run). The supply row misses at ss only, where 4.5 GHz at 0.665 V and 125 C lies past
  band 2's top (band 2 chosen at 0.735 V needs vint 0.549 V at 0.665 V).


## Attempt 1: a PTAT current into the ring's control sum (spice/vco.spice), not kept

Change (tried in two sizings, neither committed to spice/vco.spice). The ring's frequency
falls with temperature at fixed vg (the control sum that drives the starving foot Nsn and its
replica), so vg was made to rise with temperature: a beta multiplier inside vco (slvt pair of
13 and 52 fins in weak inversion, 8.75k source resistor, 5 uA at tt, a PMOS mirror of l = 100n,
a start-up injector like bias's) sources a copy of its current, n UT ln 4 / R (proportional to
absolute temperature, the product with the resistors' R || R independent of rscale), into vg.
The weights of x_i, x_p and the pull-down are kept (R1 4k, R2 20k, R3a || R3b 7.5k), so
KVCO_P / KVCO_I = R1 / R2 stays by construction (design review L1); the DC level at tt and
25 C stays at vdd/2 by moving conductance from R3a to R3b and, in the first sizing, by a sink
mirrored from the followers' bias (which also cuts vg's supply coefficient at fixed vint from
0.21 to about -0.06 V/V).
- Sizing a1: PTAT copy x 12 (60 uA at tt), R3a removed, R3b 7.5k, sink 15 uA (6 fins on
  nbias). vg at vint = vmid rises 79 mV from -40 to 125 C at 0.7 V (DC runs of the leaf).
- Sizing a2: PTAT copy x 8 (40 uA), R3a 32k, R3b 9.8k, the same sink. vg at vmid rises
  53 mV from -40 to 125 C.

Judged by the runs described above (ring tuning and figures, drift figures; design runs with
commit 281192a plus the change, outside signoff):

| figure | 281192a tt / ss / ff | a1 tt / ss / ff | a2 tt / ss / ff |
|---|---|---|---|
| drift_temp_margin_mv | -44.7 / -49.1 / -119.6 | +57.6 / +74.4 / +101.3 | -17.4 / +50.5 / +79.1 |
| drift_supply_margin_mv | +21.9 / -49.1 / +33.1 | +27.0 / -17.3 / -69.5 | +22.3 / -24.3 / +59.5 |
| kpch_min .. kpch_max (0.194 .. 0.228) | 0.208-0.221 / 0.199-0.220 / 0.216-0.223 | 0.206-0.220 / 0.193-0.257 / 0.240-0.249 | 0.207-0.220 / 0.195-0.240 / 0.223-0.232 |
| kpki_spread_pct (at most 8) | 0.64 / 0.95 / 0.55 | 0.83 / 3.90 / 10.61 | 0.66 / 3.38 / 0.44 |
| fmin_ghz (at most 3.0) | 2.209 / 1.863 / 2.536 | 2.212 / 2.062 / 2.513 | 2.218 / 2.002 / 2.518 |
| fmax_ghz (at least 4.5) | 8.055 / 5.854 / 10.54 | 7.987 / 6.028 / 10.05 | 8.029 / 6.007 / 10.26 |
| fmax_w2_ghz (at least 4.5) | 7.637 / 5.514 / 10.08 | 7.573 / 5.680 / 9.609 | 7.613 / 5.660 / 9.811 |
| overlap_pct (at least 10) | 53.7 / 57.3 / 43.5 | 52.2 / 47.0 / 35.1 | 52.7 / 51.3 / 39.2 |
| kvco_b2 (GHz/V, vlo..vhi) | 5.765 / 4.083 / 7.386 | 5.542 / 3.185 / 6.440 | 5.601 / 3.477 / 6.960 |
| kvcop_ghz_v (KVCO_P near 4 GHz) | 1.112 / 0.983 / 1.149 | 1.064 / 0.695 / 1.114 | 1.076 / 0.718 / 1.122 |
| ring_power_mw at 4 GHz | 0.839 / 0.542 / 1.430 | 0.873 / 0.653 / 1.456 | 0.868 / 0.643 / 1.454 |

Why it fell short. The temperature row is met at tt, ss and ff by a1 (a2's smaller share
leaves tt at -17.4 mV), but both sizings break rows the ring met: KVCO_P over the trim's
chord leaves 0.194 to 0.228 at ss (0.193 to 0.257 with a1, 0.195 to 0.240 with a2) and at ff
(0.240 to 0.249 with a1, 0.223 to 0.232 with a2); with a1 KVCO_P / KVCO_I spreads 10.6 % at
ff (row at most 8 %) and the supply row falls to -69.5 mV at ff; KVCO_I at ss falls by 15 to
22 % (kvco_b2 4.08 to 3.19 GHz/V with a1), against the trim's need of at least 4 GHz/V at
the lock point of N = 18 at ss. At ff (-40 C) the change lowers vg, so the lock points move
down onto the foot's flat bottom of f(vg) (band 7 at ff, a1: 2.51, 2.59, 2.72 GHz at vint
0.15, 0.263, 0.318 V). Cause: raising vg when hot moves the ss operating
point (0.665 V, 125 C) up the ring's S-shaped f(vg), where the starved ring nears its rails
and the curve bends over vlo..vhi (band 2 at ss, a1: 3.8 GHz/V near vlo, 2.5 GHz/V near
vhi); the PMOS source into vg has about 0.2 V left at vint 0.5 V there. The supply row at ss
stays negative (-17.3 / -24.3 mV): at 0.665 V and 125 C the top of the span is the bent part
of the curve. And the ring's fall is not linear in temperature while the PTAT current is, so
a share that meets 125 C over-compensates part of the range (a1 at tt: the band chosen at
-40 C for N = 18 needs vint 0.291 V at 125 C, below vmid).

Not run: the attempt at a point off the corners (its ss figures already broke a met row), the
loop's KVCO and bandwidth figures (the model was not refitted), wire = 2 beyond fmax_w2.

Next routes, from what these runs showed: compensate where the ring's gain is not bent at
the slow corner, i.e. scale the starving current itself with temperature (a PTAT share in the
foot's and head's current, in parallel with Nsn / Nph, rather than in their gate voltage), so
the lock points stay on the straight part of f(vg) at ss; with it a share sized against the
non-linear fall (e.g. a smaller PTAT share plus the sink's supply cut, which a1 showed moves
the supply row at tt from +21.9 to +27.0 mV); or widen the span's top at 0.665 V and 125 C
(the followers and foot sized for more headroom there).
