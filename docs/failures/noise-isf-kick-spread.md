# noise: the impulse-sensitivity run's kicks did not cover the cycle

- Seen: the first runs of the noise bench's oscillator deck
  (benches/noise_osc.sp, kick run: 32 charge kicks of 10 fC into tp, one
  every m x 250 ps + 250 ps / 32; band 2 at slow, schematic) sampled the
  cycle only from 2.09 to 4.70 rad (a development run of the deck outside
  signoff, vtune 0.73 V);
  a later form (kicks every (8 + 0.618) x 250 ps) failed the bench's own
  check, in `signoff sim` of a development copy of signoff/slorq.toml with
  the noise bench added (`noise --corner slow`):
  "the kicks leave a gap of 0.11 of the cycle (at most 0.09)".
- Cause: the kick spacing was built on the nominal 250 ps period, but the
  oscillator ran at 3.993 GHz in the first run and at 4.0037 GHz in the
  second (the tuning table, from benches/osc.sp at a 4.4 ps step, puts
  vt0 at 4.000 GHz; the kick run's 1.25 ps step and its settling move the
  frequency by 0.1 %). Over 10 cycles between kicks that error adds up to
  a few ps a kick, as large as the intended step of 7.8 ps (250 ps / 32),
  so the phases bunched; with the golden-ratio step the error moved the
  step's share near 5/8, a rational with a small denominator, and the 32
  phases fell on 8 clusters.
- Fix: the bench first runs the oscillator at vt0 without kicks at the
  kick run's own time step (osc_nom, 16 ns) and spaces the kicks by
  (8 + 0.618) periods of that measured frequency; 34 kicks (a Fibonacci
  number, for which golden-ratio steps leave gaps of at most about 1.2 /
  34 of the cycle). The bench still fails when the kicks leave a gap of
  more than 3 / 34 of the cycle.

## A second finding in the same runs: the ISF's DC part moved with the kick

- Seen: with kicks of one sign (the run above with the fix, 34 kicks
  8 cycles apart, 3 cycles left out of each line fit), Gamma's DC part came
  out 17 % lower with 20 fC kicks than with 10 fC (3.9e10 against 4.7e10
  rad/C) while its rms agreed within 0.5 %; a development analysis of the
  same two runs' files, not a bench.
- Cause: the oscillator's frequency still drifts slowly after its start
  (the slow bias nodes), which adds about the same time to every kick's
  step whatever the kick; divided by the charge it reads as a DC part that
  halves when the charge doubles.
- Fix: the kicks alternate in sign and the fit carries a slow drift term
  (a quadratic in the kick's index) that takes the same value for either
  sign; 12 cycles between kicks, 5 left out. In the bench's run at slow,
  20 fC and 10 fC kicks then agree within 0.4 % (rms) and 0.8 % (DC).
