# logic: the band search's counting window against the lock time

- Seen (arithmetic in rtl/band_search.sv's header; not a simulation): with
  the feedback counted at 125 MHz, a test of one band resolves the
  frequency to one count in its window, 1/256 = 0.39 % (15.6 MHz at the
  oscillator) for 256 reference cycles (2.1 us at 122 MHz). Centring the
  chosen band's frequency at 0.9 V on 32 fref within a quarter of a band
  step (30 to 42 MHz) would need about 1000 cycles a test, 4 tests: 33 us,
  against 10 us from enable to lock.
- Cause: the logic sees only whole feedback cycles; the window's
  quantisation is set by the feedback's rate, not by the logic.
- Fix (this cut): a threshold half a step below the target (1 - 5/1024),
  tests that end as soon as the count proves the side (1.25 counts of
  margin), 256 reference cycles at most. The chosen band then lies at
  -31 to +26 MHz from the target at 0.9 V, inside the +-35 to +-40 MHz the
  band reaches: vtune between about 0.5 and 1.3 V. Open: a faster count
  clock (a feedback tap before the divide-by-8) would centre it better in
  the same time.
