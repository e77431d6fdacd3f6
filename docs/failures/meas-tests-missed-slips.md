# Measurement and model tests: slips that changed a figure and passed

- Seen: of 44 single slips planted in a copy of meas/ and model/, 11 that
  change a figure passed every test: lock, spur and power read from the
  first cycles or from half the window; a missing feedback edge in the
  final cycles no longer failing lock; the quadrature figure read from
  falling edges; the spectrum's worst taken from one side (+k or -k) only;
  a zero or DC-only pump current read as a spur (see
  meas-spur-formula-flat-current.md); a slip in the third-order filter's
  impedance at mid frequencies (the phase margin of the typical loop moved
  from 60.1 to 64.4 deg).
- Cause: every synthetic record was stationary over its whole length (so
  any window read the same), no feedback edge was ever missing, every
  quadrature phase had 50 % duty, every sideband pair was symmetric, and
  the filter was tested only at its asymptotes and with R3 = 0.
- Fix: records whose phase error, frequency, supply current, FM index and
  pump harmonic grow linearly in time, so that the final M periods have a
  known answer that no other window gives; feedback edges removed at the
  first, a middle and the last judged cycle and just before the span;
  phases with unequal duty (falling edges moved, then rising ones);
  unequal sidebands at +k and -k in both orders; the filter's impedance
  and its polynomials against a branch-by-branch form at 10 kHz to 1 GHz;
  and the model's margin, crossover, bandwidth and step response against
  python-control (tests/test_loop_control.py).
- Check: 52 single slips were planted again, one at a time, in a throw-away
  copy of meas/ and model/ (none is committed) and run against the tests
  of the last commit and the new ones. The old tests caught 14 of the first
  46; the new ones catch 50 of the 52. The two left change no figure here:
  a common factor on every coefficient of the step response's polynomials
  (divided out), and the bandwidth's search taking the first rather than
  the last -3 dB crossing (the same crossing for every loop of this design,
  whose |T| falls through -3 dB once).
