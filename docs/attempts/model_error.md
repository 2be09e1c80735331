# model_error: the model against the transistor loop on a 200 ps phase step

Row of the specification: at most 20 % at every corner (bench loop). Missed at tt in make
check at commit 21fe49e (.ci/run on a clean clone): 20.05 / 18.3 / 9.2 % at tt / ss / ff. At
commit bfa0597 the same row gave 10.0 / 18.3 / 9.1 %.

## Analysis (no design attempt yet)

model_err_pct is the larger of two parts (Inskew architecture, section Model; model/figures.py,
model_error): the worst-cycle difference of e[n] over the run as a share of the first error,
and the difference of the times to settle within 10 % as a share of the transistor's. At tt
the first part is 6.3 % at both commits; the second moved from 10.0 to 20.05 %: the
transistor loop settles within 10 % at 39.8 ns at both commits, the model at 43.8 ns at
bfa0597 and 47.8 ns at 21fe49e. Both settle times are fb-edge times, so this part moves in
whole reference cycles, 4 ns of a 40 ns settle, 10 % a cycle. Between the two commits the
loop's fit changed by the ring benches' sizing (50 steps a cycle or more in every frequency
run; KVCO_P at the loop's band 1.1124 against 1.1182 GHz/V, 0.5 %), and the model's error
crosses the 10 % band one cycle later. The loop's zero (f_z 0.64 MHz at tt) leaves a slow
tail near that band, where a trajectory within 6.3 % of the step can cross it cycles apart.

Not yet tried, in the order they will be: (1) the settle time read between cycles (the 10 %
crossing interpolated on |e[n] - e_end|, the same definition at a finer resolution), judged
at the three corners before and after; (2) the model's damping against the transistor loop's
at tt (the fitted KVCO_P and the filter's a and k1 at the loop's operating point).
