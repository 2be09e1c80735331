# jitter: integrated jitter, 1 to 125 MHz at 4 GHz, at most 5 ps (stretch 4 ps)

Row jitter of the specification (signoff/inskew.limits.toml: noise.jitter_ps, every corner, the
worst judged), measured by the noise bench (bench/noise.py, `make noise CORNER=x`): an
estimate, each source's spectrum simulated in the bench's own run and carried to the output
through the hybrid model of model/noise.py (the charge-based discrete-time loop filter
dissertation, Chapter 3, Section 3.2; Chapter 5, Section 5.5).

The row is unmet at every corner. No design change has been tried yet: the bench shows that
the two sources that set the miss are gm's null sampling and the vint follower, not the ring's
own devices, so the route the brief named first (spend ring power, design review L6) is not
the one that moves the figure, and the two that would are changes of spice/gm.spice and
spice/vco.spice, leaves that other benches use (the brief asks for the lead's word before
spice/vco.spice changes). This file holds the analysis that the attempts will start from.

## The figures (the noise bench at commit f2f58e7)

tt and ss: `INSKEW_WORKERS=1 python3 bench/inskew_bench.py noise --corner C --dir DIR`, the two
side by side; ff: `make noise CORNER=ff` (signoff sim). Jitter over 1 to 125 MHz at 4 GHz (ps)
and each source's part (ps; the parts add in power):

| source | tt | ss | ff |
|---|---|---|---|
| jitter_ps (all) | 6.52 | 5.75 | 7.38 |
| gm (Gm,NEG and Gm,INT, their null-sampling loops) | 5.40 | 3.82 | 6.88 |
| vg (the followers, their bias, R1, R2, R3a, R3b) | 3.37 | 3.92 | 2.46 |
| ring (inverters, keepers, bank, foot, head, quadrature loads) | 1.16 | 1.56 | 0.80 |
| cp (the pump over its on-time) | 0.60 | 0.65 | 0.49 |
| ktc (the share of C1 onto C2) | 0.41 | 0.36 | 0.36 |
| bias (vref at gm's reference input) | 0.31 | 0.24 | 0.31 |
| pfd (the reference delay's ramp) | 0.18 | 0.23 | 0.13 |
| div (the retime flop's pull-down) | 0.03 | 0.05 | 0.02 |
| L(1 MHz) free-running, ring and vg (dBc/Hz) | -78.4 | -77.5 | -81.2 |
| L(1 MHz) in loop (dBc/Hz) | -85.0 | -88.3 | -82.2 |

The architecture's budget had the ring at most 3 ps (L(1 MHz) at most -85 dBc/Hz free-running),
the filter at most 1.5 ps, pump and PFD at most 1.5 ps, the divider at most 0.5 ps. Pump, PFD
and divider hold theirs; the free-running ring with its control misses -85 dBc/Hz by 4 to 8
dB, mostly through the vg group; the filter misses by 2.5 to 4.6 times, through gm.

Off the corners (ff process, 0.665 V, 125 C, R + 20 %, C - 20 %; bench/noise.py's run inside
spicerun's `at`, a design run at commit f2f58e7): 6.38 ps (gm 5.46, vg 2.98, ring 1.16),
L(1 MHz) -79.4 dBc/Hz free-running and -85.4 in loop.

Cross-check (no row reads it): the free-running ring with seeded white currents on its held
nodes (noise_xcheck.sp) against what the ISFs give for the same stationary sources, period
jitter 581 / 691 / 428 fs against 508 / 564 / 364 fs at tt / ss / ff (20 periods on each of
the 8 phases; the one fixed seed's realisation reads 14 to 23 % above at every corner, and
40 periods of it read 533 against 514 fs at tt at commit 220f179). The accumulated jitter it
implies, white FM: L(1 MHz) -76.7 / -75.1 / -79.3 dBc/Hz for those sources.

## What sets the miss

- gm's correlated double sampling holds wideband noise for a whole REF phase. In the SW phase
  each output node of gm sits on its hold capacitor (c4n, c4i, 30 fF) inside a loop that nulls
  the output's current; the loop's bandwidth is G/C, 117 uS (at tt) over the 30 fF and the
  node's own capacitance, some hundreds of MHz, so the held voltage carries the output path's
  white current noise integrated over hundreds of MHz (1.80 mV rms differential on c4n at tt,
  1.85 at ss, 1.82 at ff: noise_filter_sw.sp). In the REF phase that voltage, times outneg's
  gain from c4n (117 / 90 / 152 uS at tt / ss / ff), flows into C1 for the whole phase (2 ns):
  0.42 fC rms a cycle at tt, against 0.17 fC of the same path's white noise integrated over the
  window itself. Referred to the PFD (over Icp, 29.7 uA at tt) the two are 14.1 and 5.7 ps rms
  of time error every reference cycle, white; the loop passes what falls inside its bandwidth
  (9.4 MHz at tt). The held part is six times the direct part in power. Without it gm would
  give about 2.0 ps at tt and the total about 4.2 ps (the bench's tt figures with the held term
  taken out by hand, not a bench run).
- The vint follower's noise at the starving gate. vg's ISF is -5,650 s/C at tt (a charge on vg
  moves the output by 5.65 ps per fC, through vg's RC of about 100 ps), and the follower that
  copies vint onto R1 (PMOS pair at 8 fins, NMOS mirror at 16 fins, 30 uA tail) puts about four
  devices' white noise there: its mirror devices No_i and Nd_i and its pair Na_i and Nb_i give
  4.3, 4.2, 2.5 and 2.5 x 10^-16 /Hz of the output's dx/dt at tt, R1 1.3, R2 0.27, R3a and R3b
  0.36 each, against 1.9 x 10^-16 for all the ring's own devices together (inverters, keepers,
  bank, foot, head, the quadrature loads) (noise_ring.sp's device shares, averaged over the
  cycle, a design run of commit 220f179, whose ring figures equal f2f58e7's within 3 %). The
  vint follower's pair and mirror alone are about three quarters of the free-running ring's
  white noise; the architecture counted about 6 nV/rtHz at vg from the four resistors, and the
  follower adds more than that again.
- The ring's own devices are 1 to 8 % of the jitter in power (3.2 / 7.3 / 1.2 % at tt / ss /
  ff): spending the ring's power on them (the first route of the brief) would not meet the row.
  The ring's flicker partly cancels, as a starved ring's should: summed coherently over the
  cycle with the signs the ISFs give it, 2.0 x 10^-17 /Hz at 1 MHz at tt, against 3.7 x 10^-17
  if every device kept one sign (the starved devices' noise leaves a phase node and enters vsn
  or vsp).

## Routes, in the order they would be tried

1. gm's null-sampling bandwidth: the held noise goes as the square root of the sampling loop's
   bandwidth, G/C over the hold capacitor. A hold capacitor four times larger halves it, but
   the loop must still settle inside the SW phase (1.5 ns) and the 30 fF was chosen so that
   each SW phase settles the correction (docs/failures.md, bias and gm: 6 to 13 % of a cycle's
   signal carried into the next with 100 fF); a slower loop that settles over several cycles
   (a smaller aux gain, the correction itself filtered) keeps the offset cancelled, since the
   offset is slow, and leaves the noise of many cycles averaged. A change of spice/gm.spice.
2. The vint follower: more current and larger devices in its pair and mirror (its white
   noise goes about as the inverse of its transconductance), or R1 to R3 with the follower
   weights arranged so that less of vint's path reaches vg per volt (KVCO_I is set by the
   trim, so the weights can move with a matching change of the bands). A change of
   spice/vco.spice, which waits for the lead.
3. The ring's power (design review L6) after these: it moves the ring's own share only.
