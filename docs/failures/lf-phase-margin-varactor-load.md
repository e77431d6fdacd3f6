# Phase margin squeezed by the oscillator's larger load on vtune

- Seen: after the oscillator's varactors were redrawn to keep their oxide
  within its rating over vtune 0 V to vdd (docs/failures/vco-varactor-oxide-range.md),
  the model bench (`signoff sim signoff/slorq.toml model --corner
  typical,slow,fast`, 2026-12-21, on the working tree of that change)
  gave a worst phase margin of 51.2 deg at typical and 50.9 deg at slow
  against the 50 deg row (54.6 to 56.6 deg before), bandwidth 2.29 to 3.24
  MHz and 1.58 to 2.98 MHz.
- Cause: the characteriser's c_load on vtune rose from 0.391 to 0.609 pF
  (typical; 0.370 to 0.581 at slow). The load is part of the filter's C3:
  C3 total went from 0.815 to 1.033 pF, which lowers the third pole and,
  through b = 1 + C1/(C2 + C3), the phase peak of the zero-pole pair.
- Fix: the drawn C3 cut from 14.35 um square (0.424 pF) to 10 um square
  (0.209 pF), C3 total back near 0.82 pF, and R3 from 39 to 33.15 um
  (9.26 to 7.91 kohm). model/bands.py over every band on those same
  parameters with the lf bench's new values: worst margin 54.4 deg
  (typical), 54.5 deg (slow), bandwidth 2.26 to 3.27 and 1.56 to 3.02 MHz.
  Tried on the same parameters (not kept): R3 alone at 0.7 of its value,
  53.1 / 53.4 deg; C3 at 0.25 pF with R3 unchanged, 53.2 / 53.5 deg; C3
  at 0.10 pF with R3 at 0.7, 56.5 / 56.9 deg but bandwidth down to 1.53
  MHz at slow, too near the 1.5 MHz row.
- The model bench is rerun on the filter at all three corners before the
  sign-off run; its figures are the datasheet's.
