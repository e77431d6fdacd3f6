# pfd: UP and DN pulses unequal in lock from the gate input order

- Seen: at zero phase error, 10 fF loads, typical, the UP pulse was 2.3 ps
  wider than DN (249.6 against 248.0 ps at vdd/2).
- Cause: the reset NAND and the updn NOR had cu on the transistor next to
  the output and cd on the one next to the rail, so cu and cd saw different
  loads and delays.
- Fix: each gate split into two halves with the series order swapped; UP and
  DN widths then equal to 0.01 ps (210.47 and 210.47 ps).
- Bench: the pfd lock run (e = 0) of benches/pfd.sp, first cut at 10 fF.
- Later, with the pump (analog/cp.spice, code 8) as load and the doubled
  output chain (docs/failures/pfd-output-chain-gain.md), benches/pfd.sp
  gives UP 217.73 and DN 218.73 ps at e = 0, typical (1.0 ps apart; 1.06
  slow, 0.76 fast). Development runs of that circuit at a 5 ps max step
  gave 217.86 and 218.85 ps as it stands, and 218.06 and 218.65 ps with the
  retiming flop's clock input fed from its own copy of the reference
  source, bu minus bd width going from -0.40 to -0.02 ps:
  0.4 ps comes from the retiming flop's input on the ref net (as in
  pll_analog), which slows ref's edge, and about 0.6 ps from the output
  chain into the pump's switch drivers. Both are far below the 100 ps
  static phase error row, and no size was changed for them.
