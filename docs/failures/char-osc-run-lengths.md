# Characteriser: the oscillator's fixed runs too short at the range's ends (ss -40 C 1.71 V, ff 85 C 1.89 V)

- Seen: at ss, -40 C, 1.71 V (development runs of model/pvt.py on
  24430cb's blocks and benches, the pump's extraction, every other block's
  schematic) the oscillator starts far later than at signoff's corners.
  benches/osc.sp holds the tank at its mean level +- 1 mV and opens its
  measuring window at a fixed t_set = 10 ns (to 16.2 ns). Band 7 at 0.9 V
  (one point of that deck, 16.2 ns) first reaches 1 V peak to peak at
  1.21 ns at typical, 2.06 ns at slow, 0.90 ns at fast, 1.13 to 1.95 ns
  at tt -40 C 1.71 V, ss -40 C 1.89 V, ss 85 C 1.89 V and ff -40 C 1.71 V,
  and at 5.51 ns at ss, -40 C, 1.71 V, where its swing then overshoots to
  2.59 V pp (8 to 10 ns) and is still falling (2.34 V pp from 12 to
  16 ns) inside the window. In the characteriser's sweep there (seven
  points a band) every one of the 56 points of bands 8 to 15 starts after
  3.1 ns, bands 14 and 15 from 8.89 to 10.83 ns (band 15 at 0.4 V the
  latest): the window opened before the tank had reached its swing, and
  read frequencies up to 10.4 MHz low against the same points with the
  window at 18 ns (band 15 at 0.4 V: 3.5098 against 3.5202 GHz; bands 8
  to 15 on average 3.13 MHz low). The window's 21 crossings are counted
  from 10 ns whatever the swing, so nothing failed: the sweep's table was
  wrong without a word. At slow the same
  sweep's points start at 1.41 to 3.08 ns (bands 0, 7, 15 at 0.4, 0.9,
  1.4 V). The settling run (benches/char_vco.sp, band change at a fixed
  150 ns) sees the tank, kicked with 2 fC after en, reach half its swing
  at 12.5 ns there (4 to 7 ns at signoff's corners).
- Seen, ff, 85 C, 1.89 V (same runs): the settling run's first span (en
  at 1.5 ns to the band change at 150 ns) does not settle: the 16-cycle
  frequency is 4.1363 GHz at 50 ns, 4.1387 at 100 ns, 4.1396 at 149 ns,
  a tail of about 45 ns (it halves every 25 ns or so), and the settling
  measure refuses the span ("not settled within the run: after the event
  at 1.50 ns the frequency still drifts by 0.0004 % a ns over the last
  quarter of its span"). With the fixed run that was the end of the
  characterisation: bench model fails there, and the oscillator is not
  characterised at all. At signoff's corners the same span settled within
  8.8 to 8.9 ns (the 24430cb sign-off run's vco_settle_en_ns).
- Cause: the characteriser's run lengths were fixed numbers chosen at
  signoff's three corners, where the tank starts within about 3 ns and
  settles within 9 ns; at the cold, slow, low-supply end its start-up is
  several times slower, and at the hot, fast end a slow tail (about 45 ns)
  outlasts the settling run's first span.
- Fix (model/characterise.py): every oscillator run's length follows the
  start-up it measures, with a bounded count, and a tank that does not
  start fails plainly:
  - the sweep (run_osc_part; the model bench's two parts and the loop and
    noise benches' one-band sweep): each point writes when its
    differential voltage first rises through 0.5 V (osc_start.dat); the
    window must open 6.9 ns after the latest (the least margin that
    osc.sp's long-run check accepted at slow: 10 - 3.08 ns), else that
    part runs again with its window there (rounded up to 0.5 ns), at most
    3 runs and 100 ns; a point that never starts asks for twice the
    window's start, and beyond 100 ns the bench fails "does not start";
  - the settling run (char_vco, vco_run_times): the tank's start is read
    from its envelope; the first part needs 120 ns after it, else the run
    is repeated with the band change there; a tank still growing gets the
    time its growth rate asks for; one not growing, or one that would
    need a band change beyond 2 us, fails; a span not settled gets twice
    the spans; at most 4 runs.
  Where one run serves, the decks are those of before (the same t_set and
  t_stop) and so are the figures. At signoff's corners the settling run
  serves (the tank starts at 4 to 7 ns and settles in 9 ns); the sweep
  serves at slow only if no point starts after 3.1 ns: of the points
  measured there (bands 0, 7 and 15 at 0.4, 0.9 and 1.4 V) the latest,
  band 15 at 0.4 V, starts at 3.08 ns; the other bands were not run at
  slow with the new characteriser, and one that starts later makes its
  part run again (one part took 272 to 274 s in a development model run
  at typical, two runs at a time, and 1382 to 1426 s in the whole sign-off
  run of 24430cb).
- Runs: `python3 model/pvt.py model build/dev/pvt ss/-40/1.71 ff/85/1.89`
  (2026-12-21). At ss -40 C 1.71 V the sweep's parts ran again with their
  windows at 13.0 ns (bands 0 to 7, latest start band 7 at 0.4 V,
  5.79 ns) and 18.0 ns (bands 8 to 15, latest band 15 at 0.4 V,
  10.83 ns); the settling run served at once (start 11 ns after en). At
  ff 85 C 1.89 V the settling run ran again with the band change at
  300 ns and its end at 500 ns, and settled: vco_settle_en_ns 42.35 (the
  tail to 0.1 %), vco_settle_band_ns 0; the sweep served at once. Figures
  in docs/pvt.md.
