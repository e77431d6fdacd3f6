# Real-number loop filter: a zero-length step woke the pump's hold forever

- Seen: the logic's lock-time bench (tb/lock_time.py, Icarus, the typical
  placeholder include) died with `std::bad_alloc` 0.73 us into the run, as
  the sequencer raised en_cp with cal_hold; a bench of the hold alone
  (pll_analog_model from a discharged filter, cal_hold high) hung at the
  same point with the pump current's event firing again and again at one
  time, 420.8 ns.
- Cause: lf_model advanced its state at every change of the pump current,
  also when no time had passed. Its closed-form step is
  x <- sum_k exp(l_k h) P_k x + ..., and at h = 0 the sum of the projectors
  P_k is the identity only to rounding: the state moved by about 1e-16,
  which moved the published pump-node voltage, which changed the hold's
  current (cp_model recomputes it from that voltage), which woke the filter
  again in the same time step: a zero-delay loop. The known-answer benches
  had not caught it: the hold was only ever tested at equilibrium (0.9 V),
  where the hold current does not change.
- Fix: lf_model takes no step when no time has passed. New bench
  tb/model/tb_rn_hold.sv: the hold from 0 V through pll_analog_model must
  reach 0.9 V on every node (within 1 uV after 6 us). Both simulators pass
  it (tb/model/run_tests.py).
