# retime bench: results lost between runs, and a truncated echo

- Seen: benches/retime.sp at typical printed `q_tcq_rise_ps =` and
  `q_tcq_ps =` with no value (ngspice: "&tcqr: no such variable"), the
  e = 0 point as "sweep: 0 -", and the window bisection read no q at all,
  so every step moved the lower bound and the edge came out at 793.75 ps,
  outside the step that the coarse sweep had found (600 to 800 ps). The
  ramp's echo stopped at its first semicolon.
- Causes: `let const.name = value` does not create a new vector in the
  const plot when the current plot is a transient's, and `destroy all`
  after each run removed what had been written; assignments to an element
  of a vector that already exists in const (`let const.v[0] = ...`) land
  there. A semicolon ends a control-language command, echo included.
- Fixes: every result vector is created in const before the runs and
  written by element; the echo split in two lines without semicolons.
  Rerun at typical: window 668.75 / 662.5 ps, inside the coarse step.
- Bench: benches/retime.sp.
