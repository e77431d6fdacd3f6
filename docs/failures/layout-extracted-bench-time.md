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
