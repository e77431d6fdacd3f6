# loop-behav: PFD started in the wrong state, loop slipped a cycle

- Seen: benches/loop_behav.sp at typical ended locked but with the phase
  error at -1 UI (theta = -201 rad instead of 0), and `meas ... when
  v(ea)=0.02 cross=last` failed (out of interval): the 0.1 UI lag had been
  read as the divider being 0.9 UI ahead.
- Cause: at t = 0 the divider output started high (its phase began at
  -0.1 cycle of a waveform that is high there) and the reference sat at the
  threshold. The XSPICE bridge took the divider's start as a rising edge,
  set DN first, and from then on every divider edge came before the next
  reference edge.
- Fix: both waveforms start at a quarter cycle, low, with the reference's
  first rising edge (Tref/4) before the divider's (0.35 Tref); the PFD then
  starts in its lagging state. Rerun: settles in 0.989 us, locked_behav = 1.
