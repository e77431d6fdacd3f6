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

## Fix (made): the closed loop's own first edge, from a probe

- The bench (benches/loop.py) now runs a probe after the first runs: the
  closed-loop deck itself (pump enabled, the whole run's stop time, the
  reference's first edge after the stop time), ended by an ngspice `stop
  when time > ...` 2 ns after the first run's first feedback edge. The
  reference is placed from the probe's first edge; the second pair from it
  and the first run's first period. The stop time of the deck is the first
  run's first edge plus the preset's tstop_s, fixed before the probe, so
  that the probe and the closed loop have the same `tran` line. The
  development stop (LOOP_DEV_TSTOP_US) now ends the same deck by a stop
  too, so that its start is the whole run's.
- Runs (`signoff sim signoff/slorq.toml loop --corner typical`, in a clean
  copy of this tree with the bench changed, LOOP_DEV_TSTOP_US = 0.05;
  schematic): at 125 MHz the first runs gave 13.0755, 13.5652 and 13.0632
  ns (vt0 moved twice) and the probe 13.0635 ns; at 128 MHz (LOOP_FREF_HZ)
  the first runs 13.5202, 13.7474, 13.7487 ns and the probe 13.0160 ns, a
  0.733 ns shift (the failure above: the closed loop gave 13.02 ns there).
  In both the 50 ns closed-loop run then passed the bench's check (its
  first feedback edge within 20 ps of the probe's); the runs stopped on
  the measurement of the final 32 cycles, which a 50 ns run cannot hold,
  as expected of a development stop. The whole runs at 122 and 128 MHz
  (`make loop-range`) have not been run with this fix yet.
- The first runs at one vtune give edges that differ by up to 0.5 ns too
  (13.0755 and 13.0632 against 13.5652 ns at 125 MHz): the dividers' start
  is a race that small changes of the deck turn, which is why only the
  closed-loop deck itself can say where its first edge is.
