# loop: the divider's first period after reset is short

- Seen: with the reference's first edge a tenth of a period (0.8 ns) ahead
  of the first feedback edge after the divider's reset release, the second
  cycle's phase error was -0.28 ns, not +0.8 ns: the feedback's first
  period was 6.98 ns (7 cycles of the 1.0 GHz clock), the next ones 8.0 ns
  (loop bench at typical, 0.15 us development run). In an earlier run of
  the same circuits the first edge came 1.70 ns after the release and the
  first period was a full one.
- Cause: div8_tspc's reset forces every stage's q high, and the next stage's
  clock is that q. At the release, a stage whose clock is high and whose
  precharged node is high pulls its q low at once: the counter leaves reset
  in a state that is not the one just after an output edge. How many input
  cycles the first period takes then depends on where the release falls
  against the CML dividers' free-running phase, which the operating point
  sets.
- Fix (bench): loop.py measures the release-to-second-edge delay in a short
  first run of the same deck and places the reference on the steady
  sequence (the reference's second edge 0.8 ns after the feedback's second
  edge).
- Open (divider): a reset that releases into the state just after an output
  edge would give a full first period and a known start for the logic's
  counts; the logic's band search must not count the first period after
  rst_div rises.
