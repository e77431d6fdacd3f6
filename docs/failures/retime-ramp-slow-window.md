# retime bench: ramp started inside the slow window

- Seen: benches/retime.sp at slow stopped with "measure tqf when(WHEN) :
  out of interval": q never fell in the ramp run.
- Cause: the ramp started at e = -800 ps with +200 ps a cycle, and the slow
  window is 943.75 ps (937.5 ps gives q = 0): the first cycle was already
  inside the window, so q started low and the fall that the measure looks
  for never came.
- Fix: the ramp starts at e = -1000 ps, outside the window at every corner,
  with +250 ps a cycle (fb period 8.25 ns), over 90 ns. Slow: q falls after
  ref edge 2 (the cycle of e = -750 ps) and rises after edge 9 (e =
  +1000 ps); typical edges 3 and 8, fast 4 and 7.
- Bench: benches/retime.sp (ramp run).
