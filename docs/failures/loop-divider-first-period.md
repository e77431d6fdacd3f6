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
- Fix (bench), first version: loop.py measured the release-to-second-edge
  delay in a short first run of the same deck and placed the reference on
  the steady sequence (the reference's second edge 0.8 ns after the
  feedback's second edge). The first pair then saw +0.2 ns (a UP pulse of
  0.2 ns, 40 fC) one cycle before the step: not a pure step.
- Seen again with the release at 10 ns (typical, the bench's first run,
  vt0 0.97 V): the feedback's first edge came 0.24 ns after the release
  and the next 7.00 ns later, then 8.01 ns: the last two stages, whose
  clocks (q1, q2) reset holds high, fire at the release.
- Fix (bench), now: the reference's first period follows the divider's:
  its first edge T/10 after the feedback's first, its second T/10 after
  the feedback's second, then the steady train (benches/loop.sp, a
  one-pulse source in series with the periodic one, through the same
  200 ohm). Every pair from the first sees the feedback T/10 ahead: a
  pure step at the first pair. The bench prints fb_first_period_ns.
- Open (divider): a reset that releases into the state just after an output
  edge would give a full first period and a known start for the logic's
  counts; the logic's band search must not count the first period after
  rst_div rises.
- Seen next (the same bench with the oscillator's stiff varactor bias,
  typical, development run): the first run's feedback edges came at
  11.79 and 19.81 ns (a full first period), the closed loop's at 10.24 and
  17.07 ns: the two runs' divider left its reset differently, the
  reference was placed 2.35 ns after the feedback's real first edge, and
  vtune left the tuning range at 0.053 us.
- Cause: while rst_div holds every stage's q high, the dynamic node y of
  the second and third stages (clocked by q1 and q2, held high) has no
  path to either rail: its value is whatever each operating point gives,
  and it decides whether the stage fires at the release.
- Fix (bench): loop.py presets y of the three stages discharged (.ic, as
  for the PFD's state), and fails when the closed loop's first feedback
  edge is more than 20 ps from the first run's. For the divider itself
  (open): a reset that also discharges y would give the same start every
  time, on the bench and in the product.
- With y preset (typical, the development run above): the first feedback
  edge 3.81 ns after the release and a full first period (8.0006 ns) in
  both runs; the closed loop's first pair at -806.1 ps.

## Seen again in the analog top, with the release latch

- Seen (development decks, not kept): the analog top as shipped
  (pll_analog with pll_supply, the real bias block, the package of the
  datasheet's section "Supply and package": four bond wires of 1 nH and
  50 mohm, sub to the board's ground through 10 ohm),
  the PFD, pump and retiming flop left out; each phase into 150 fF, fb on
  its 30 fF wire and 5 fF for the PFD's input; the oscillator at vtune
  0.9 V (band 6 at typical, 3 at slow, 9 at fast and at ff, 85 C,
  1.89 V), the codes and enables as levels through 1 kohm. rst_div held
  low for 20 ns while the oscillator and both CML dividers ran, then
  raised through 1 kohm with a 100 ps edge, at eight release times an
  eighth of fck's period apart at ff, 85 C, 1.89 V and at four at each of
  typical, slow and fast; y of the stages not preset. From 10 ns after the
  release fb divides the tank by 32.000 at every release time and corner.
  The first period is not a whole one in 3 of the 20 releases:
  - fast (ff, 1.89 V, -40 C): two rising edges of fb 0.74 ns apart (2.95
    tank cycles), then 6.25 ns to the third, then 8.0 ns periods; the
    same edges with the time step halved at the same release phase;
  - ff, 85 C, 1.89 V: a first period of 5.0 ns (20.0 tank cycles);
  - typical: a first period of 7.1 ns (28.4 tank cycles).
  In each, the latch's output rs rises 0.11 to 0.16 ns before a rising
  edge of fck, inside its low phase as the latch intends.
- Cause: the latch (analog/div8_tspc.spice) retimes the release to ck,
  which clocks the first stage alone. The second and third stages are
  clocked by q1 and q2, which the reset holds high, so they leave reset
  with their clocks high and y floating through the hold (1.15 to 1.19 V
  at fast, 1.70 V at typical after 20 ns). At the release each pulls its
  q down at once; when q1 falls a little later (fck's rising edge), the
  second stage's pull-down is cut short, q2 stops at a mid level, and the
  third stage, clocked by it, toggles more than once. The block-alone deck
  of docs/failures/loop-pvt-ff-hot.md and the loop bench preset y to 0 V
  and the loop bench releases at one phase, so neither showed it.
- Not repaired: the sequencer counts nothing in the first periods after
  the release (the band search waits T_CP + SETTLE; P_REL waits T_REL = 3
  cycles before cal_hold falls), so no row depends on the first period.
  The divider is left as it is; the open item above (a reset that also
  discharges y, or that releases into the state just after an output
  edge) still stands.
