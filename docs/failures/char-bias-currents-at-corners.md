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
- Fix made: every characteriser deck that holds a block which the bias
  block feeds in the analog top now takes that current from the bias block
  (analog/bias.spice, unchanged) at the same corner, its output leg into
  the block's own iref diode as in analog/pll_analog.spice, with that
  line's wire estimate, and the unused outputs into diode loads sized as
  their blocks' iref diodes: benches/osc.sp (the oscillator sweep, and so
  the tuning table; the oscillator and its first divider), char_vtune.sp
  (the oscillator and its first divider), char_cp.sp (the pump's per-code
  currents) and char_pfd.sp (the pump as the PFD's load); char_vco.sp
  already did. The decks print the currents they got: into the pump's
  diode 20.33 / 17.34 / 24.63 uA and into the oscillator's 101.6 / 86.6 /
  122.9 uA at typical / slow / fast (model bench, `signoff sim
  signoff/slorq.toml model --corner X`, schematic; figures iref_cp_ua,
  iref_vco_ua).
- Figures after the fix (same runs, schematic): the tuning table at fast
  lies 22 to 40 MHz below the ideal-bias one (osc bench at fast: f_lo 3.8619
  GHz, f_hi 4.4453 GHz, overlap 49.2 %, against 3.8837 / 4.4854 / 51.4 %),
  at slow 16 MHz above at the top (f_lo 3.5116, f_hi 4.1295 GHz, overlap
  42.7 %); typical moves by -1 to -3 MHz (101.6 against 100 uA). Code 8
  gives 204.4 / 173.8 / 248.1 uA at typical / slow / fast.
- The loop deck against the new table at fast (benches/loop.py's first runs
  only, run from a development script with the fast model run's header and
  netlist, preset band 11, code 14, vt0 0.7859 V): its oscillator's settling
  run (loop_spur.sp, oscillator alone, 500 ns) reads -763 ppm (-3.05 MHz)
  at vt0, and the first run -986 ppm by the bench's own estimate (-1150
  ppm, -4.6 MHz, with the slope of the runs themselves, 58 MHz/V): the
  deck's lock voltage is about 0.868 V, within the tuning range, where the
  ideal-bias table had left the loop at -7165 ppm with no vtune in range.
  What is left, about -0.1 %, is not the bias: in a single-point scratch
  run of osc.sp at fast (band 11, 0.786 V) the table's linear interpolation
  between sweep points reads 0.73 MHz (183 ppm) above the curve, the
  deck's 10 ns wait 0.64 MHz (160 ppm) above the settled frequency, and the
  loop deck's 5.0 ps step 1.21 MHz (300 ppm) below the sweep's 4.4 ps (trap's
  frequency warping); the rest, about -0.5 MHz in the settling run and
  about -1.5 MHz more in the whole loop deck, was not taken apart.
- Seen in those first runs, not fixed here (benches/loop.py): the bench's
  four first runs at fast gave -986, -632, +255, +181 ppm and it stopped
  ("no vtune within the tuning range gives N fref"): each run's vtune
  droops by 21 to 33 mV (the pump off, the varactors' DC draw), and the
  bench carries its frequency back to vt0 with KVCO_SEED, 90 MHz/V, where
  the band's slope is 58 to 64 MHz/V (the last pair of runs lay less than
  20 mV apart, so no secant was taken): the correction overshoots by about
  +230 ppm, more than the 50 ppm tolerance.
- Also seen: with the bias block in osc.sp, the oscillator's start-up run
  (en rising with the bias block already on) settles to 0.01 % in 105 to
  115 ns, not 32 to 34 ns: the bias block's oscillator leg sits at vdd
  while en is low, and when the oscillator's diode pulls it down its gate
  capacitance takes charge from the shared gate line vbp (8 mV at typical),
  which recovers with the bias block's dominant pole (about 40 ns at
  typical). The pump's current, on the same vbp, should move with it (not
  measured). The deck's
  start-up run now lasts 400 ns; the 0.1 % figure (char_vco.sp's, which the
  model takes) stays at 24 to 36 ns.
- Still open: the bias block's corner spread itself (-15 % / +21 %).

## Reverted

- The change above (commit 2b9b62d) is reverted in commit 1e2927b: in the
  sign-off run on ad2e753 the transistor loop's phase step at typical and
  slow left the tuning range within 75 ns (band 6 and band 2, code 15,
  lock voltages near 0.7 V), and lock_typical, met before, was missed
  (docs/failures/loop-step-below-range-at-code-15.md). The characteriser
  runs on ideal bias currents and the table is the earlier one until the
  loop has room for its step at every lock voltage.

## Made again

- The bias-block characterisation of commit 2b9b62d is back (this round,
  with the drawn pump's extraction in every deck that holds the pump): the
  loop's failure that had it reverted was its phase step's direction, not
  the characterisation (docs/failures/loop-step-below-range-at-code-15.md,
  "Fix made, second"). Model bench `signoff sim signoff/slorq.toml model
  --corner typical,slow,fast` (extracted layout (pump), schematic (other
  blocks)): into the pump's diode 20.33 / 17.34 / 24.63 uA, into the
  oscillator's 101.6 / 86.6 / 122.9 uA at typical / slow / fast, as in the
  first fix; the logic on the model picks band 6 / 2 / 11 at 125 MHz
  (benches/loop_presets.json).
