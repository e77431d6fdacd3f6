# Characteriser: the oscillator does not settle within its settling run

- Seen: the characteriser's settling run (benches/char_vco.sp: band 7,
  vtune through the loop filter at 0.9 V, en_vco rising at 1.5 ns, band
  7 -> 3 at 60 ns, 120 ns in all) on the oscillator of analog/vco.spice as
  it stood before the varactor-bias redesign (typical, schematic): the
  16-cycle frequency rose from 3.974 GHz (the first window after the
  start) to 3.9943 GHz at 59 ns and was still rising by about 0.0011 % a ns
  over the last quarter of the span (4.1475 to 4.1483 GHz after the band
  change). The first cut of the settling measure read that as settled
  (20.4 ns after the enable, 0 ns after the band change), because it only
  compared the final 5 ns with the 5 ns before.
- Cause: the design: the varactors' gates settle through their bias
  resistors with a time constant of about 100 ns (the same slow path shows
  as a pole-zero pair near 1.2 MHz in the tuning path: the fit of
  char_vtune.sp's AC run gives fz = 1.23 MHz, fp = 1.14 MHz, 7 % of a vtune
  step reaching the oxide only slowly). The measure: a slow tail of small
  amplitude moves little over 5 ns.
- Fix of the measure (model/characterise.py, settle_times): a straight line
  is fitted to the frequency over the last quarter of each span, and the
  span counts as settled only when that line moves by less than half the
  tolerance (0.05 %) over the span's length; otherwise the characterisation
  fails ("not settled within the run"). An exponential with a time constant
  of up to a sixth of the span passes (tests/test_characterise.py). On the
  old oscillator the model bench now fails there, as it should.
- Fix of the design: the oscillator's varactor bias (analog/vco.spice),
  whose time constant is to be a few ns.
