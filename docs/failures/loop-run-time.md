# loop bench: the closed-loop run takes longer than 15 minutes on one core

- Aim: the loop at one corner on one core in under 15 minutes, bounded by
  its fixed stop time and step.
- Seen: the typical run (1.6 us of simulated time at a fixed 4.8 ps step,
  333,000 time points, about 480 BSIM4 devices) took 4061 s of wall time
  (68 minutes), with a second copy of the same run and other benches on
  the machine at the same time; short development runs on a quieter
  machine gave about 6.7 ms a time point, 37 minutes for the whole run.
- Cause: the step is set by the tank (52 points a 4.0 GHz cycle, the
  specification's at least 50 a cycle), and the stop time by the loop's
  settling from a tenth of a period (about 1.2 us to stay within 2 % of
  the step, plus the final 32 reference cycles that the figures read).
- Attempt 1 (kept): trap with reltol 1e-3, abstol 100 pA, vntol 10 uV and
  device bypass (1.6 times less load time, the same accepted points);
  only the nets that the figures read are saved.
- Not tried yet: a shorter stop time once the loop settles faster (a
  wider bandwidth within the 1.5 to 4 MHz rows), or a slower reference
  edge so that the PFD and dividers need fewer Newton iterations.
- Bench: benches/loop.py through `signoff sim signoff/slorq.toml loop
  --corner typical`.
- Consequence in CI: in the clean-clone run of `.ci/run` on commit 14939e1
  the planted fault swap_up_dn, which reruns this loop with UP and DN
  swapped, was stopped by signoff's 60-minute time-out for a fault's run
  (another whole run beside it). Fix: `patience = 2` in signoff/slorq.toml
  doubles every time-out.
- In the run on be100c1 the fault's loop ended (3389 s) with vtune at a
  rail, and the bench then failed on the spur deck's KVCO (no slope at the
  rail), so lock_typical got no value and signoff did not count the fault
  as caught (a crash is no catch). Fix: out of lock the bench prints its
  lock, phase-error, spectrum and power figures and leaves out spur_dbc,
  which is defined in lock; on that run's record it now prints locked = 0.
  A whole run with both fixes has not been made yet.
- Attempt 2 (kept): the run ends when vtune leaves the oscillator's tuning
  range (0.4 to 1.4 V) by more than 0.1 V (ngspice `stop when` on v(vtune)
  in benches/loop.sp), and the bench prints locked = 0 and the time
  (vtune_out_of_range_us). A loop out there is not in lock, and the rest
  of the run only held vtune at a rail. The planted fault swap_up_dn now
  leaves the range at 0.221 us and its loop run took 497 s, against
  3389 s before (run in a copy of the project with the patch applied,
  `signoff sim signoff/slorq.toml loop --corner typical`: locked = 0,
  lock_typical missed). The locked runs are unchanged: their vtune stays
  within 0.6 to 1.2 V.
- Tried and not kept: a wider bandwidth to settle sooner (pump codes 10
  and 12 settle later, 1.283 and 1.363 us; see
  loop-overshoot-against-model.md). On this machine a whole locked run
  took 3533 s (code 10) and 3617 s (code 12) with the two runs side by
  side, against about 5.6 ms a time point over the first 10 ns (divider
  held in reset): the ten blocks' switching after the release costs more
  than that first figure suggests. The 15-minute aim stays missed.
- KLU instead of Sparse 1.3, and looser tolerances (reltol 2e-3, or
  abstol 1 nA with vntol 100 uV) on a 10 ns run: within 15 % of the
  same time, noise of the machine; not kept.
