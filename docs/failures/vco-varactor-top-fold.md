# vco: varactor curve flattened and folded back at the top of vtune

- Seen: with the pfet_01v8 varactors' gates straight on the tank nodes
  (source/drain/bulk on vtune), the curve flattened above vtune = 1.2 V
  at typical (mean slope 64 to 80 MHz/V, but 1 to 7 MHz/V between 1.2 and
  1.4 V, and bands 10 to 15 fell by a few kHz there) and at the slow
  corner every band fell from 1.2 to 1.4 V (benches/osc.sp, slow:
  band 0 4.1471 GHz at 1.2 V, 4.1450 GHz at 1.4 V).
- Cause: the gate's mean level is the tank common mode (0.89 to 1.03 V),
  so at vtune = 1.4 V the gate-to-well voltage swings to about -1 V with
  the 0.55 V tank swing and the device reaches inversion, whose
  capacitance rises again. At slow the common mode is lower (0.94 V), so
  it happens sooner.
- Fix: AC-couple the varactors through MIM capacitors and bias their gates
  from a res_high_po divider, in two equal groups at about 1.0 V and 1.5 V.
  The gate level no longer follows the core's common mode, and the two
  shifted C-V curves add to a wider, monotonic curve: monotonic in every
  band at typical, slow and fast, local slope (0.25 V segments) within
  1.73:1 over 0.4 to 1.4 V at typical (about 3:1 before, then falling to
  zero), 2.76:1 at slow and 2.52:1 at fast.
