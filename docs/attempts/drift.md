# drift_supply and drift_temperature: a band frozen across the rating

Project rows (design review L4, second review case 5; signoff/inskew.toml): the band the
search chooses at one end of the supply range (0.665 / 0.735 V) or of the temperature range
(-40 / 125 C) is frozen, and the vint that N x fref needs at the other end must lie inside
vint's useful span, 0.2 to 0.5 V (bench/blk_drift.py). Both rows are unmet: margins
drift_supply +21.9 / -49.1 / +33.1 mV and drift_temperature -44.7 / -49.1 / -119.6 mV at
tt / ss / ff (make check at commit 21fe49e; the same at 6ec904a).

## Analysis (no design attempt yet)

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

No attempt has been made: the issue on logic, model and corners spent its attempts on the
bandwidth, model and bench-time figures first. The rows stay on signoff/pending with their
figures until three recorded attempts or a fix.
