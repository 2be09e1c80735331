# Design failures

Each design failure met while building Inskew: what failed, its cause, its fix. Newest last
within each leaf.

## bias and gm

- The ladder of bias was dead at its first run. Cause: the top PMOS switch of the ladder had
  its gate on pdb, so it was off with pd = 0. Fix: gate on pd; the switches were widened too,
  since about 30 mV of drop across them left vhi - vlo at 0.19 V.
- Input offsets of 50 to 100 mV across the mismatch seeds of gm (outint saturated in some
  seeds, so they gave no figure). Cause: split tails, where 10 mV of threshold offset in one
  tail gives about 45 mV of input offset, and undegenerated bias-removal sources. Fix: a single
  tail, whose offset is common mode, and source-degenerated removal sources.
- Gm 25 % low at ss. Cause: 150 mV of degeneration drop left the removal PMOS about 0.09 V of
  Vsd at ss, near triode, where it absorbed signal current. Fix: 80 mV of drop and l = 100n.
- Gm did not track 1/R. Cause: the beta multiplier's device ran at another current per fin
  than gm's input pair. Fix: the multiplier's devices at nfin 13 and 52.
