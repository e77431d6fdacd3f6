# pfd bench: three control-language slips

- Seen: the transfer sweep held 13 points instead of 25; gain_err_pct
  printed 0 with slopes of 1.01 in a test; one run a point took about
  30 s with the pump as load.
- Causes: `compose v values -1000 -750 ...` reads "-1000 -750" as a
  subtraction (negative values need parentheses); `ge` is the control
  language's "greater or equal" operator, so a vector of that name is never
  assigned as one; `alterparam` with `reset` re-reads the whole deck for
  every point.
- Fixes: parentheses around negative values; the vector renamed gerr; each
  point set with `alter @vf[pulse] = [...]` on the source, without reset.
- Bench: benches/pfd.sp.
