# layout cp: the pump bench on the unit-cell extraction runs several times too long

- Seen: first full `signoff run signoff/cp.toml` on the drawn pump (layout
  from layout/cp.tcl, the sign-off's own extraction, build/extracted/cp.spice):
  538 devices and 1180 capacitors against the schematic's 143 device lines.
  At typical the pump bench had printed 8 of its 30 DC sweeps (UP and DN,
  codes 1 to 4) after about 5 minutes of CPU, some 20 to 30 minutes a corner
  in all against about 6 on the schematic at typical, so the run was
  stopped. Its figures so far were the schematic's (code 1: UP 25.31 uA,
  DN 25.25 uA at 0.9 V).
- Layout: every unit cell of the mirror arrays (95 NMOS, 91 PMOS, 160 tail
  cells, 38 dummies) is one drawn device; Magic writes each as its own
  instance, where the schematic has one instance with m = N.
- Cause: ngspice evaluates every instance; 40 parallel cells cost 40 times
  one with m = 40.
- Attempt 1: Magic's `ext2spice merge aggressive` (133 devices). DC figures
  as before, but the lock-like net charge moved (12.0 fC at typical against
  7.3 fC from the unmerged extraction of the same layout, in the bench's
  pulse run alone): Magic puts all of a net's diffusion on one device of the
  net, and the merge kept that device's lump and wrote M = N on it, so the
  legs' drains (sp, sn) and the reference diode got 16 to 40 times their
  junction area.
- Fix: layout/cp_ext.tcl extracts the GDS unmerged (capacitance only,
  cthresh 0, as the sign-off's), and layout/merge_parallel.py joins parallel
  devices of equal size and terminals into m = N with the members' total
  diffusion area and perimeter on each net (tests/test_merge_parallel.py).
  133 devices; the same pulse run gives 7.2 fC (unmerged 7.3 fC) in 21 s
  against 85 s. signoff/cp.toml signs off on that netlist (`extracted`), and
  signoff's match passed it (netgen: circuits match uniquely). The
  extraction reads the GDS, not the drawing session's cells: there Magic left
  the two res_high_po out (the generator's ppres type).

## The fast corner timed out in CI

- Seen: in `.ci/run` on a clean clone of 8229057 (8 cores, the slorq
  configuration's benches beside it), the pump bench at fast on the
  extracted pump had not finished after signoff's 30 minutes, so
  pump_compliance got no value at fast and `signoff run signoff/cp.toml`
  ended SIGNOFF FAIL. Its log held 8,205 lines, nearly all "dynamic gmin
  stepping": the DC sweeps of vout did not converge from point to point
  within ngspice's default iteration limits (itl2 = 50), and each point
  fell back to gmin stepping. The typical run (4.6 minutes) had 74 such
  notes.
- Fix: `.options itl1=500 itl2=500` in benches/cp.sp. The same decks
  (that CI run's, at fast and at typical, the extracted pump) with the
  option: fast in 3.9 minutes, typical in 1.5 minutes with no gmin
  stepping; at typical every figure equals the run without it to four
  digits but range_err_pct, 3.953 against 3.962 % (0.2 %), i_hold_ua
  423.67 against 423.61 and mismatch_pct 0.1178 against 0.1183.
- But in a second clean clone (cf45ee9) the extraction wrote the same
  netlist with its capacitors in another order, and with itl1/itl2 alone
  the fast deck again fell back to gmin stepping at nearly every point
  (1,434 notes and 1 of 30 sweeps done after 20 minutes). Second fix:
  `rshunt=1e12` as well (1 Tohm from every node to ground, which keeps the
  matrix regular whatever the element order): that clone's fast deck in
  4.3 minutes and its typical deck in 1.2, the currents and range_err_pct
  the same to four digits as before; i_leak_na moves by a few pA (21.2
  against 17.5 pA at fast, 125 against 130 pA at typical). The bench's
  time-out in signoff/cp.toml is 60 minutes.
