# quad_spacing: quadrature spacing under mismatch at 4 GHz

Row quad_spacing of the specification (bench quad, every corner, worst of the bench's fixed
seeds, at most 4 ps; the architecture's budget 3 ps). The bench (bench/quad.py, decks
bench/decks/quad.sp and quad_freq.sp) sets the ring and the quadrature generator to 4 GHz at
the corner's band and vint from its own runs, then each of 16 seeds (every device of vco and
quad given a delvtrand drawn with sigma 10 mV; the kit has no mismatch models) to 4 GHz as a
die's loop would, with no trim, and judges the four rising-edge spacings q0 -> q90 -> q180 ->
q270 -> q0 against T/4 over 6 whole cycles. The design must hold at every point of the rating,
so the bench was also run at one point off the corners: ss devices, 0.665 V, -40 C, R +20 %,
C -20 % (`signoff sim signoff/inskew.toml quad --corner ss --at vdd=0.665 --at temp=-40 --at
rscale=1.2 --at cscale=0.8`).

## Attempt 1: the quadrature generator as first built (lvt, 3/2 and 9/6 fins)

The chains were two lvt inverters, stage 1 at 3 (PMOS) / 2 (NMOS) fins and stage 2 at 9 / 6,
and the ck buffer and its dummies at 3 / 2.

| point | spacing_nom_ps | spacing_err_ps | spacing_fall_err_ps | bench CPU |
|---|---|---|---|---|
| tt | 0.002 | 3.44 | 3.56 | 431 s |
| ss | 0.004 | 3.63 | 4.79 | 418 s |
| ff | 0.001 | 3.58 | 2.82 | 420 s |
| ss, 0.665 V, -40 C, R +20 %, C -20 % | 0.002 | 4.21 | 4.43 | 398 s |

Runs: `python3 bench/inskew_bench.py quad --corner C --dir build/dev/quad_C` at commit
0593295 (the tt run on the same files just before that commit), and the off-corner point
through signoff sim as above. Not kept: the row missed at the point off the corners (4.21 ps),
and the corners sat 0.37 to 0.56 ps under the limit, over the architecture's 3 ps budget.

What sets it (design runs of quad.sp at tt, band 3, vint 0.318 V, one device at a time given
delvtrand = +10 mV, the rest nominal): on the worst-moved spacing, the chain's stage-1 NMOS
0.60 ps, stage-2 PMOS 0.37 ps, stage-1 PMOS 0.11 ps, stage-2 NMOS 0.05 ps; in the ring, the
starved NMOS 0.37 ps, the NMOS keeper 0.32 ps, the starved PMOS 0.20 ps, the PMOS keeper 0.13
ps, the fixed parts and the band capacitors 0.05 ps or less; the ck buffer under 0.002 ps.
Summed in quadrature over every device (each stage's pattern moved round the ring), the ring
gives about 0.9 ps^2 of variance on each spacing and the four chains about 1.0 ps^2: sigma
about 1.4 ps, and the worst of 16 seeds x 4 spacings about 2.5 sigma. The stage-1 NMOS acts
mostly through the inverter's threshold on the ring node's slow edge: doubling its fins moved
its share only from 0.60 to 0.58 ps, while doubling stage 2 took that stage's from 0.37 to
0.22 ps; slvt devices (more overdrive) took stage 1's to 0.47 ps.

## Attempt 2: slvt chains with a lower fan-out (kept)

Every device of quad in slvt; stage 1 at 6 / 4 fins, stage 2 at 18 / 12 (fan-out about 3,
then about 2 into the 11 fF load); the ck buffer and the dummies at 6 / 4 so that odd and even
ring nodes still carry equal loads. Per chain, the variance of a rising edge falls from about
0.51 to 0.29 ps^2 (stage-1 NMOS 0.45 ps, stage-1 PMOS 0.22, stage-2 PMOS 0.18, stage-2 NMOS
0.05, the same one-device runs at tt); the ring's share is unchanged. The heavier first stage
slows the ring about 0.5 % at a given vint, which the bench's own search absorbs (at the point
off the corners the nominal's band moved from 3 to 2).

| point | spacing_nom_ps | spacing_err_ps | spacing_fall_err_ps | worst duty (%) | bench CPU |
|---|---|---|---|---|---|
| tt | 0.002 | 3.18 | 3.45 | 51.47 (q90), 48.30 (q180) | 355 s |
| ss | 0.010 | 3.42 | 3.83 | 47.28 (q180) | 265 s |
| ff | 0.002 | 3.19 | 2.99 | 52.24 (q90) | 382 s |
| ss, 0.665 V, -40 C, R +20 %, C -20 % | 0.002 | 3.70 | 3.76 | 52.08 (q90), 48.28 (q180) | 345 s |

Nominal duty cycles 49.89 / 49.10 / 50.85 % at tt / ss / ff (the four phases within 0.01 % of
one another), 49.98 % at the point off the corners.

Runs as attempt 1 (`python3 bench/inskew_bench.py quad --corner C --dir build/dev/quad_C`,
and signoff sim for the point off the corners), at commit 16ef024, on a machine shared with
other benches (CPU moved by up to 20 % from run to run of the same bench and corner: an
earlier run of this design at 1.25 ps steps and 6 cycles gave 3.19 / 3.42 / 3.19 ps at
359 / 390 / 387 s).

Kept: the row is met at every corner and at the point
off the corners. The margin off the corners is 0.3 ps and the architecture's 3 ps budget is
still missed; the rest is the ring's own stages (starved devices and keepers), whose change
moves every ring row of the blocks and loop benches.
