# characteriser: blocks measured on ideal bias currents, the loop runs on the bias block's

- Seen: in the sign-off run on a clean clone of commit 943f8ab (`.ci/run`,
  bench loop, schematic) the loop bench's first runs (pump off, the
  oscillator at the characteriser's lock voltage) found the loop deck's
  oscillator off the characteriser's tuning table by about -4 MHz at
  typical (vt0 moved from 1.080 to 1.125 V), +9 MHz at slow (0.846 to
  0.744 V) and -28 MHz at fast (3.9715 GHz at 1.28 V on band 13, where the
  table gives 4.000 GHz). At fast no vtune inside 0.4 to 1.4 V gives
  4.0 GHz on that band, and the bench stopped there ("no vtune within the
  tuning range gives N fref in the first runs (frequency errors -7165
  ppm)"): the loop at fast gave no figure.
- Cause: the oscillator bench (benches/osc.sp), and with it the
  characteriser's sweep, feeds the oscillator's iref from a 100 uA bench
  source, and the pump bench feeds 20 uA; in the loop the bias block
  (res_high_po, Vgs over R) gives the oscillator 99.95 / 85.13 / 121.2 uA
  and the pump 20.3 / 17.3 / 24.6 uA at typical / slow / fast (bench bias).
  The oscillator's tail current moves its amplitude and with it the
  varactors' mean capacitance, so its frequency; the pump's currents, and
  the loop's gain, move by -15 % and +21 % at the corners against the
  characterised ones. The model, the band search on the model and the
  transistor loop's preset all take the ideal-bias figures.
- Fix (not made yet): the characteriser's block decks take their bias
  currents from the bias block at the same corner (the block's output
  mirror into the receiving block's diode, as in analog/pll_analog.spice),
  so that the tuning table, the pump's per-code currents and the model are
  those of the loop; and the bias block's corner spread, which no row
  bounds directly, is to be narrowed, since it moves the oscillator by a
  band step at fast.
- Rows: lock_every_corner, static_phase_error, reference_spur,
  reference_spur_spectrum and the agreement rows at fast (pending).
