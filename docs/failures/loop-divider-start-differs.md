# loop bench: the divider's first edge differs between the first run and the closed loop

- Seen: the `make loop-range` runs at typical with references of 122 and
  128 MHz (commit 71e95e7, the circuits of 943f8ab; schematic) ended with "the
  closed loop's first feedback edge is not the first run's: the divider
  started differently": 13.37 against 13.63 ns at 122 MHz and 13.02
  against 13.75 ns at 128 MHz. The differences are one to three of the
  tank's 0.25 ns cycles: the CML dividers leave reset on another cycle of
  the tank. In the sign-off run on the same commit the loop at typical
  (13.063 ns) and at slow (13.996 ns) passed the same check. A short run of
  the slow closed-loop deck stopped at 18 ns gave 13.50 ns, not the whole
  run's 13.996 ns: the stop time changes ngspice's first steps, so such a
  short run does not stand for the whole one.
- Likely cause (not yet isolated by a run): the first runs, which find the lock voltage and the feedback's
  first two edges, have the pump disabled (so that DN, with no reference
  edge, does not drain vtune); the closed loop has it enabled from t = 0.
  The pump's enable changes the supply and bias currents during the
  divider's start, and the CML dividers' start, a race over one tank cycle,
  goes the other way. The reference is then placed against the wrong
  feedback edge, and the bench refuses the run (rightly: it would not be
  the phase step of a tenth of a period).
- Fix (not made yet): take the feedback's first edges from the closed-loop
  deck itself: a short run of that same deck (pump enabled, the reference's
  first edge after the run's end) stopped just after the second feedback
  edge, whose start is the closed loop's up to the reference's first edge;
  keep the pump-disabled runs for the lock voltage only, and give that short
  run the whole run's first steps (the same stop time, ended by a `stop
  when` after the second edge). Until then `make loop-range` gives no
  figure at 122 and 128 MHz.
