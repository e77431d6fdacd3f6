# loop: the bench's first run could stop itself

- Seen (the bench as it was): the first run, which measures the
  divider's first feedback edges with no reference edge, kept the pump
  enabled. The first feedback edge set DN and nothing reset it, so the
  pump drained vtune at about 0.3 V/ns; from a preset below about 0.7 V the
  deck's `stop when v(vtune) < 0.3` ended the run before the second
  feedback edge, and the bench failed for want of two edges.
- Cause: the first run is the closed-loop deck with the reference moved
  out of the run; the pump and the stop on vtune were left as in the
  closed loop.
- Fix (benches/loop.sp, benches/loop.py): the first run sets en_cp low (the
  pump's output is left undriven, so vtune keeps its preset; en_cp = 0
  through the same 1 kohm as every control) and has no stop on vtune
  (`stop when` only if closed = 1). The closed loop keeps the pump enabled
  from t = 0. The divider's edges do not depend on the pump: the first run
  only has to reproduce the closed loop's oscillator and divider up to
  its second feedback edge.
- Bench: benches/loop.py at typical (development runs with a preset by
  hand).
