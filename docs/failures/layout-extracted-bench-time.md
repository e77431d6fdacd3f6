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
- Tried: `.options itl1=500 itl2=500`, then with `rshunt=1e12`, in
  benches/cp.sp. Run by hand (ngspice -b in a scratch folder, no
  .spiceinit) on that run's fast deck the options brought it to about 4
  minutes, and at typical every figure within 0.2 %. But under signoff,
  whose .spiceinit sets ngbehavior=hsa and num_threads=1 among others, the
  same decks still fell back to gmin stepping at most points, and each
  failing point now spent 500 iterations before it did: in a clean-clone
  `signoff run signoff/cp.toml` (efbb66c) the fast deck had done 1 of its
  15 codes' sweep pairs after 6 minutes and not reached code 8 after 36
  (the run without the options reached code 8 at 20 minutes). The same
  decks run by hand with signoff's .spiceinit (SPICE_USERINIT_DIR) were as
  slow; without it they ended in 4 minutes. Which of its settings turns
  the convergence was not isolated. So the options are out again.
- Kept: the bench's time-out in signoff/cp.toml is 60 minutes (signoff's
  patience multiplies it), so that the fast corner's 30 to 45 minutes
  (estimated from the first CI run's progress: code 8 at 20 minutes) fit.
  Not fixed: the sweeps' convergence at fast on the extracted pump.

## Fix (made): the pump bench's sweeps as quasi-static transients

- Seen since: in a clean-clone `.ci/run` the pump bench of
  `signoff/cp.toml` at fast took 3233 s, its log nearly all gmin stepping.
  Cause (found for benches/char_cp.sp, docs/failures/loop-run-time.md,
  attempt 5): under the kit's HSPICE-compatibility mode (ngbehavior=hsa,
  in which signoff runs every deck) ngspice solves every point of a `dc`
  sweep from scratch, and from scratch the extracted pump does not
  converge by plain Newton.
- Why the first try failed on its pulse sources: the deck's up, upb, dn
  and dnb sources are pulse sources; their dc values set the states of the
  `dc` sweeps, but in a transient a pulse source follows its pulse, so a
  140 s ramp saw an 8 ns train from 1 ns on (some 10^10 edges) and stopped
  with the time step too small. Fix: while the ramps run, each of the four
  is parked at its state's level (`alter @vup[pulse] = [ level level 1e6
  ... ]`: its first level, its first edge at 1e6 s, after the ramp), and
  the lock-like runs get their pulse trains back; vout's PWL is made flat
  at each lock-like run's level.
- A second trap, found on the way: the deck chose UP or DN by `if $dir =
  dn`, which ngspice reads as a comparison of the vectors v(up) and v(dn)
  wherever the current plot holds them (the `dc` plots did). A linearized
  plot holds only v(out) and i(vout): the tests failed, and every curve
  from code 2 on was taken with the DN sources' states (code 2 "UP" read
  -50.46 uA). The direction is now a number (dsel 1 or 0).
- Tried, typical, extracted pump (`signoff sim signoff/cp.toml pump
  --corner typical`; reruns of its deck by hand with signoff's .spiceinit),
  against the `dc` deck's every printed line (the `curve` lines, charges,
  leakage and the figures):
  - 10 mV a second (char_cp.sp's ramp), reltol 1e-6: every line equal but
    i_leak_na, 0.129928 against 0.12993 (the capacitors' current on out at
    10 mV/s, a few fA); 110 s.
  - 1 mV a second, reltol 1e-6: the curves' worst deviations moved in their
    sixth digit (3.60838 against 3.60839 %), i_leak_na 0.129929.
  - 0.1 mV a second, reltol 1e-6: every line equal, but ngspice's
    truncation-error control took 40 steps a point (5740 a ramp): 336 s.
  - 10 mV a second, reltol 1e-8 or 1e-9 (abstol 1e-17 / 1e-18): every
    curve equal, but the disabled pump's operating point for the leakage
    failed (time step too small), and the lock-like charges moved (7.209
    against 7.20906 fC).
  - 0.1 mV a second with trtol 1e6 (no truncation-error limit on the step;
    the PWL's corners and the 100 s limit set it, about 4.5 steps a
    point): at reltol 1e-6 the curves moved in their sixth digit again.
- Kept: vout's PWL climbs 10 mV in 100 s with a corner at each of the 141
  points; trtol 1e6; the curves' ramps at reltol 1e-8, abstol 1e-15, vntol
  1e-11; the leakage's and the hold's at reltol 1e-6, abstol 1e-15, vntol
  1e-9 (the disabled pump has floating nodes); the lock-like runs at
  ngspice's defaults (reltol 1e-3, abstol 1e-12, vntol 1e-6, trtol 7), as
  before; `linearize` gives the 141 points of the old grid and vout is
  made their scale, so the curves' files are as before.
- Run (`signoff sim signoff/cp.toml pump --corner X --out
  build/dev/ci/pump-qsF-X`, the three corners at once; before: the same
  command on the `dc` deck, `pump-base-X`, two at a time; the extraction
  that `make layout` builds from the committed layout script, the same
  file in every run; other runs on the machine, load 5 to 8 on 8 cores):
  every printed line of the run log equal before and after at typical,
  slow and fast (30 `curve` lines, three charges, the leakage line and
  every figure), the curves' files within 1.1e-6 relative point by point.

  | corner | range_err_pct | i_up_ua, i_dn_ua (code 8) | q_net_fc, q_net_worst_fc | i_leak_na | v_hold_v, i_hold_ua | wall (CPU s) before | wall (CPU s) after | gmin-stepping notes before, after |
  |---|---|---|---|---|---|---|---|---|
  | typical | 3.9617 | 201.23, 200.99 | 7.2091, 8.5936 | 0.12993 | 0.90426, 423.61 | 166 s (166) | 127 s (120) | 74, 0 |
  | slow | 9.0726 | 199.36, 200.17 | 10.596, 12.011 | 0.51643 | 0.8595, 396.39 | 146 s (144) | 125 s (119) | 54, 0 |
  | fast | 3.8205 | 203.47, 201.63 | 3.7134, 5.3455 | 0.016623 | 0.94856, 455.79 | 1061 s (1056) | 138 s (130) | 9154, 74 |

  The schematic at typical (`--schematic`) gives every printed line of
  the `dc` deck's run too. What is left of each run is mostly the three
  lock-like transients (8268 points each), which did not change.
- The bench's time-out in signoff/cp.toml stays 60 minutes: `make
  signoff` now runs that configuration at nice 10 beside slorq.toml's
  loops, where the bench may take several times its 2 minutes.
