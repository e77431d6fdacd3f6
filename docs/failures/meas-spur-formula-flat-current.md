# meas.spur formula: a flat pump current read as a passing spur

- Seen: `python3 -m meas.spur formula` on a pump current of zero printed
  `spur_dbc = -300`, and on a current of -3 uA DC with no pulse
  `spur_dbc = -173`, both exit 0: figures far below the -40 dBc row, from a
  record that holds no pump activity at all (the pump off, or the wrong
  column recorded).
- Cause: the formula takes the current's harmonics over the span as they
  come; a zero harmonic was floored at -300 dBc, and a DC-only current's
  harmonics are the trapezoidal integration's residue on the simulator's
  uneven time points (about 2e-7 of the DC), not a ripple.
- Fix: `spur_formula` fails (MeasureError, exit 2, no figure) when the
  current's peak-to-peak over the span is at most 1 pA or at most 1e-6 of
  its largest magnitude. A 2 nA first harmonic on -3 uA of DC is still
  measured. Tests: tests/test_meas_spur.py, test_formula_flat_current_fails,
  test_cli_formula_flat_current_fails, test_formula_small_pulse_on_dc_is_measured.
