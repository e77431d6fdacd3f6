# The whole run past its 60-minute aim with the spread-spectrum mode

- Seen: `.ci/run` on a clean clone of c68be00 (8 cores, 2026-12-22): 82.8
  minutes, 597.2 CPU-minutes (the run of bff1ae5 before the mode: 52.7
  minutes, 282.8). slorq.toml 78.5 minutes (spec 3568 s, faults 1141 s),
  ssc.toml 81.3 minutes (spec 4778 s), beside each other; the machine's
  load stood at 30 to 39 for the run's first hour.
- Cause (read from the runs' logs): six block characterisations at once
  (slorq.toml's bench model and ssc.toml's bench ssc, three corners each),
  each a pool of up to eight ngspice runs at nice 10: the oscillator sweep
  took 1489 to 1625 s a part (about 500 s alone), each characterisation
  about 3020 s; and the phase-switching stage's bench (benches/phsel.sp:
  548 ns at 2 ps, about 22 minutes alone) beside each of ssc's three,
  about 27 CPU-minutes each at nice 10, so that bench ssc ended at 4745 to
  4765 s. The loops (nice 0) kept their cores: the closed loops ended
  within 59.5 minutes, and then slorq.toml's nine faults took 19 minutes.
  The flow bench is about 20 minutes on one core now (the mode's logic,
  and the router's own pin access: docs/failures/flow-runtime.md).
- Not fixed yet. The levers, not tried: bench ssc could take the stage's
  steps from a shorter run of its deck (the four steps need a few periods,
  not 66), and the characterisations could share the machine by a bound
  on their pools (SLORQ_MAX_RUNS) instead of contending for it; a fault
  rerunning the model bench (cp_msb_leg_half_bandwidth) costs about 14
  minutes at the end.
