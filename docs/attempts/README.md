# Attempts at unmet rows

One file for each specification row that a design change tried and failed to meet, named
after the row, with one section per attempt: what was changed, the run that judged it
(command, corner, commit), the figure it gave, and why it fell short. A row may stand unmet
at a release only after three recorded attempts and an analysis that shows it out of reach.

Recorded so far: model_error (attempt 1, offline; attempt 2, the loop's start and C3),
bench-time (the architecture's CPU budgets of the blocks and loop benches, kept here beside
the rows because it stands on signoff/pending; attempts 1 to 3), drift (the rows
drift_supply and drift_temperature: analysis; attempt 1, a PTAT current into the ring's
control sum, not kept), jitter (the noise bench's estimate: analysis of what sets the miss,
no attempt yet), quad_spacing (attempt 1, the first quadrature chains, missed at a
point off the corners; attempt 2, slvt chains, kept, missed later on a second set of 16 dies;
attempt 3, the ring's and the chains' devices that move an edge most in unit devices, kept:
the row is met over 32 dies) and holdover (the project row holdover_ppm, design review R3-5:
analysis; attempt 1, the pump gated by lor alone; attempt 2, SW1 a T-switch, kept; the
specification's row logic_failures is open through it: one logic case takes its drift). The
other rows on signoff/pending are unmet only because the part that measures them is not
built.
