# How the loop was closed

Inskew's loop was first closed on behavioural blocks (bench/behav/behav.spice: an ideal
phase-integrating VCO, an XSPICE divider, flip-flop PFD, ideal pump, switches, gated
transconductances and ideal bias levels), then the leaves were swapped for their
transistors one at a time, keeping each earlier swap, with the loop locked at every step.
The behavioural blocks stay as bench models.

Run: `python3 bench/swap.py --corner tt --vint 0.364 --code 6` (200 ns a step, N = 16, 200 ps starting phase error,
pump code 6; the behavioural VCO at 4 GHz at vint = 0.35 V with KVCO_I 2.5 and KVCO_P
0.85 GHz/V, the transistor VCO at band 3, vint = 0.364 V), at commit 7dbabaa. "Locked" means
every fb edge of the last 60 ns within 250 ps of the delayed reference; the phase error is
their mean. With the behavioural VCO the loop's bandwidth is lower than with the transistor
ring (its KVCO_P is about 0.57 of the ring's), so 200 ns leaves the phase error still
settling. In the last step the transistor ring starts from the VCO bench's interpolated vint,
which is about 0.5 % off 4 GHz in the top deck; the pull-in then leaves 217 ps of error at
200 ns, inside the window but near its edge. The loop bench removes that start error with two
open-loop runs of the top deck before it closes the loop.

| step | leaves on transistors | locked | phase error (ps) | wall (s) |
|---|---|---|---|---|
| 0 | none | yes | 81.9 | 6 |
| 1 | bias | yes | 84.0 | 80 |
| 2 | bias, gm | yes | 80.5 | 129 |
| 3 | bias, gm, dtlf | yes | 80.4 | 213 |
| 4 | bias, gm, dtlf, cp | yes | 82.0 | 285 |
| 5 | bias, gm, dtlf, cp, nonovl | yes | 81.9 | 341 |
| 6 | bias, gm, dtlf, cp, nonovl, pfd | yes | 100.2 | 408 |
| 7 | bias, gm, dtlf, cp, nonovl, pfd, lockwin | yes | 100.2 | 491 |
| 8 | bias, gm, dtlf, cp, nonovl, pfd, lockwin, div | yes | 162.3 | 535 |
| 9 | bias, gm, dtlf, cp, nonovl, pfd, lockwin, div, quad | yes | 162.0 | 733 |
| 10 | bias, gm, dtlf, cp, nonovl, pfd, lockwin, div, quad, vco | yes | 217.4 | 1018 |

The whole loop on transistors is the loop bench itself (`make loop`); its lock transient at
tt is docs/lock_tt.png.
