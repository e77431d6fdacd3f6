# loop bench: the closed-loop run takes longer than 20 minutes on one core

- Aim: the loop at one corner on one core in 20 minutes or less, bounded
  by its stop time and step (first aim: 15 minutes).
- Seen: the typical run (1.6 us of simulated time at a fixed 4.8 ps step,
  333,000 time points, about 480 BSIM4 devices) took 4061 s of wall time
  (68 minutes), with a second copy of the same run and other benches on
  the machine at the same time; short development runs on a quieter
  machine gave about 6.7 ms a time point, 37 minutes for the whole run.
- Cause: the step is set by the tank (52 points a 4.0 GHz cycle, the
  specification's at least 50 a cycle), and the stop time by the loop's
  settling from a tenth of a period (about 1.2 us to stay within 2 % of
  the step, plus the final 32 reference cycles that the figures read).
- Attempt 1 (kept): trap with reltol 1e-3, abstol 100 pA, vntol 10 uV and
  device bypass (1.6 times less load time, the same accepted points);
  only the nets that the figures read are saved.
- Not tried yet: a shorter stop time once the loop settles faster (a
  wider bandwidth within the 1.5 to 4 MHz rows), or a slower reference
  edge so that the PFD and dividers need fewer Newton iterations.
- Bench: benches/loop.py through `signoff sim signoff/slorq.toml loop
  --corner typical`.
- Consequence in CI: in the clean-clone run of `.ci/run` on commit 14939e1
  the planted fault swap_up_dn, which reruns this loop with UP and DN
  swapped, was stopped by signoff's 60-minute time-out for a fault's run
  (another whole run beside it). Fix: `patience = 2` in signoff/slorq.toml
  doubles every time-out.
- In the run on be100c1 the fault's loop ended (3389 s) with vtune at a
  rail, and the bench then failed on the spur deck's KVCO (no slope at the
  rail), so lock_typical got no value and signoff did not count the fault
  as caught (a crash is no catch). Fix: out of lock the bench prints its
  lock, phase-error, spectrum and power figures and leaves out spur_dbc,
  which is defined in lock; on that run's record it now prints locked = 0.
  A whole run with both fixes has not been made yet.
- Attempt 2 (kept): the run ends when vtune leaves the oscillator's tuning
  range (0.4 to 1.4 V) by more than 0.1 V (ngspice `stop when` on v(vtune)
  in benches/loop.sp), and the bench prints locked = 0 and the time
  (vtune_out_of_range_us). A loop out there is not in lock, and the rest
  of the run only held vtune at a rail. The planted fault swap_up_dn now
  leaves the range at 0.221 us and its loop run took 497 s, against
  3389 s before (run in a copy of the project with the patch applied,
  `signoff sim signoff/slorq.toml loop --corner typical`: locked = 0,
  lock_typical missed). The locked runs are unchanged: their vtune stays
  within 0.6 to 1.2 V.
- Tried and not kept: a wider bandwidth to settle sooner (pump codes 10
  and 12 settle later, 1.283 and 1.363 us; see
  loop-overshoot-against-model.md). On this machine a whole locked run
  took 3533 s (code 10) and 3617 s (code 12) with the two runs side by
  side, against about 5.6 ms a time point over the first 10 ns (divider
  held in reset): the ten blocks' switching after the release costs more
  than that first figure suggests. The 15-minute aim stays missed.
- KLU instead of Sparse 1.3, and looser tolerances (reltol 2e-3, or
  abstol 1 nA with vntol 100 uV) on a 10 ns run: within 15 % of the
  same time, noise of the machine; not kept.

## Cost by block (measured)

Decks: the typical loop deck (band 7, code 8), 30 ns with the divider
released at 5 ns (6,299 points at 4.8 ps), `rusage all` after `tran`; in
each variant one group of blocks is taken out of the analog top (a 1 Gohm
resistor holds each net it leaves floating), or the deck is built up from
the tank. These are cost measurements only: no product deck leaves a block
out. The machine's load average was 9 to 17 on its 8 cores during these
runs, so the times carry about 20 % of noise (the same deck gave 75 and
89 s); the iteration counts do not.

| deck | equations | iterations a point | transient s | load s |
|---|---|---|---|---|
| whole loop | 2372 | 3.15 | 74.8 | 54.0 |
| without the four phase buffers | 2112 | 3.16 | 65.2 | 46.1 |
| without the feedback chain (second div2_cml, its buffer, div8_tspc) | 1999 | 3.06 | 62.6 | 44.9 |
| without pfd, cp and retime | 1127 | 3.15 | 61.6 | 47.1 |
| without pfd and retime | - | 3.11 | 81.9 | 59.2 |
| without cp | 1691 | 3.17 | 89.3 | 65.8 |
| tank alone (vco, coil, bias) | 382 | 3.08 | 3.2 | 2.4 |
| tank and quadrature divider | 494 | 3.06 | 6.6 | 4.8 |
| tank, quadrature divider, four phase buffers | 754 | 3.07 | 27.4 | 20.2 |
| tank, quadrature divider, feedback chain | 867 | 3.14 | 25.1 | 18.4 |

- The Newton iterations (3.1 a point) are set by the tank: it needs 3.08
  alone, and no block adds to them. Every block adds its device load at
  every iteration: built up, the four phase buffers cost about 21 s and the
  feedback chain about 18 s of these 30 ns, the tank and its divider about
  7 s; the pump, PFD and retiming flop (idle between edges, mostly
  bypassed) about 13 s, and half the matrix's equations (1245 of 2372,
  681 of them the pump's: the kit devices' internal nodes).
- Tolerances (the whole deck, 40 ns, 8,399 points): reltol 1e-3 to 2e-3
  changed the iterations by -0.9 %; abstol 1 nA with vntol 100 uV by
  -2.4 %; the times (112, 97, 142 s) were within the machine's noise. Not
  kept: they do not move the cost.
- So the lever is the number of points, not the matrix and not the
  tolerances: the step (50 points a 4 GHz cycle at the least) and the
  simulated time.

## Attempt 3 (kept): fewer points

- Step 4.8 to 5.0 ps: 50 points a 4.0 GHz cycle, the specification's least
  (4 % fewer points).
- Stop time from the preset: the model's settling time plus the final 32
  reference cycles after the step (1.33 us at typical, against a fixed
  1.6 us), with the loop started at its lock voltage so that it settles
  from the phase step alone.
- Divider released at 10 ns (was 20 ns), first run 28 ns (was 38 ns).
- Added: the oscillator's settling run (vco, coil and its divider, 500 ns,
  about 1 ms a point against about 12 for the whole loop) that presets the
  loop's slow varactor bias, and one to three first runs (28 ns each) that
  find the deck's own lock voltage.
- Run (this round's bench, typical, band 7, code 8, a phase step from the
  lock voltage, `signoff sim signoff/slorq.toml loop --corner typical`
  with a preset by hand, tstop_s 1.326 us; schematic; machine load
  average about 16 on 8 cores throughout): the closed loop 1.336 us,
  269,292 points, 3.21 iterations a point, 2758 s of analysis (10.2 ms a
  point: 2064 s, 34 minutes, per simulated us); the settling run about
  170 s, the first run 98 s; the whole bench 3019 s of wall time (50
  minutes), against 4257 s for the old bench's CI run. A 0.32 us
  development run on the same machine: 13.6 ms a point. On a quiet core
  (6.7 ms a point, the earlier development runs) the same bench would take
  about 33 minutes.
- Still missed: the 20-minute aim needs about 4.3 ms a point at this
  stop time, or a loop that settles within about 0.6 us. The transistor
  loop does not settle within the model's time yet
  (loop-overshoot-against-model.md); when it does, the preset's stop time
  (the model's settling and 32 cycles) is what bounds the run.

## Attempt 4 (kept): the loop bench characterises its band alone, and a shorter margin

- The loop bench ran the model bench's whole characterisation (every
  band's sweep, the PFD, the retiming flop, the oscillator's settling
  runs) and the logic on the model, to find its band, before its own
  runs: about 11 minutes on two processes at each corner, and again in
  the planted fault that reruns the loop. Now its band at each corner
  comes from `benches/loop_presets.json` (the band that the logic on the
  model picks at 125 MHz there, generated from model bench runs by
  `model/loop_presets.py`, `make loop-presets`), its pump code from the
  register table, and it characterises only what sets the loop at that
  band: that band's sweep (benches/osc.sp with its band range set), the
  pump's codes, the filter and the tuning input. 26 to 27 s at typical
  and slow on two processes (`signoff sim signoff/slorq.toml loop
  --corner X`, this round).
- The stop time's margin over the model's settling time went from 1.0 to
  0.2 (the agreement rows' limit): 1.36 us from the step at typical and
  1.51 us at slow, against 2.11 and 2.36 us. The 943f8ab run's transistors
  settled within 10 % of the model at typical and 24 % sooner at slow.
- Run (old oscillator, before its attempt 3 of the bandwidth rows; the
  same blocks otherwise; `signoff sim signoff/slorq.toml loop --corner
  typical`, schematic; the machine's load average 7 to 16 on 8 cores
  throughout): locked = 1, phase error 21.8 ps, pe_pp 9.5 ps, settle_err
  7.2 %, overshoot_err 43.2 %, spur -77.6 dBc (spectrum -65.2 dBc), power
  27.84 mW; the closed loop 1.376 us, 277,228 points, 3.17 iterations a
  point, 4116 s of analysis (14.85 ms a point under that load); the
  whole bench 4633 s. On one quiet core (9.2 ms a point: a 40 ns piece
  of the same deck run alone, 8,057 points in 74 s) the closed loop would
  take about 43 minutes and the bench about 50.
- Still missed: the 20-minute aim needs about 4.3 ms a point at this stop
  time. The stop time is set by the loop filter's zero (about 420 kHz at
  typical: the model's 2 % settling time, 0.92 us at typical and 1.05 us
  at slow, is its slow tail), not by the bandwidth. The per-point cost is
  the devices' load (411 transistors, 126 of them the pump's and 60 the
  retiming flop's), set by the design. With three corners' loops of
  about 45 minutes each on one core, CI does not fit within 120 minutes
  on a 2-core machine; on this 8-core machine the three run side by side.

- With the drawn pump's extraction in the loop (130 devices in place of
  the schematic's 143 lines, with its wiring capacitance) and all three
  corners run to their stop time at once with other runs beside them
  (this round's `signoff sim ... loop`, one corner each): 15.25 / 14.61 /
  16.08 ms a point at typical / slow / fast, 4854 / 4640 / 4402 s of wall
  time a corner. Still not within 20 minutes a corner on one core.
- The device bypass named above has a cost found later: it puts a false
  DC current of 1 to 5 uA into the oscillator's tuning input (the
  varactors' charge under the tank's swing is not conserved when they are
  not re-evaluated; -0.1 uA with bypass=0 in the same deck), which shows
  as static phase error (docs/failures/loop-static-phase-error-tuning-
  draw.md). Taking it out costs run time that the whole CI run does not
  have yet.
- The bypass is now off (benches/loop.sp): 16.1 / 15.6 / 17.0 ms a point at
  typical / slow / fast in the runs that made the change, against 14.6 /
  14.4 / 15.2 ms in the sign-off run beside them; whole benches 4735 /
  4891 / 4558 s, the first runs two at every corner.

## Attempt 5: the whole CI run past 120 minutes with the bypass off; what a point costs on a quiet core

- Seen: the landing of f25200b (the loop deck's bypass off) did not finish
  within CI's 7200 s. The clean-clone run of 379b50e (bypass still on)
  had taken 123.4 minutes with three other loop runs beside it.
- Where that run's time went (its run folders' file times): signoff ran
  at most 8 benches of `slorq.toml` at a time on the 8 cores, in the
  order of the limits file's rows (osc, model, noise, loop, quad, ...),
  with `cp.toml`'s three pump runs beside them. So the loop at typical
  started at once, at slow when the noise bench ended (6.5 minutes), at
  fast when the first oscillator bench ended (18 minutes); the faults
  (21.7 minutes) ran after the whole spec check. Before its closed loop
  each loop bench spent 15 to 22 minutes (its one-band characterisation
  220 to 267 s, the 500 ns settling run about 5 minutes, six first runs at
  typical); the closed loop at typical took 3962 s (14.6 ms a point).
- Cost of a point on a quiet core (the typical loop deck of that run, 20
  ns, 4,026 points, bypass off): 40.4 s alone, 40 to 48 s with eight
  copies at once on the 8 cores, so the cores do not slow each other
  much; 3.15 iterations a point, load 70 % of the time. reltol 2e-3,
  abstol 1 nA with vntol 100 uV, or both with reltol 3e-3: 37 to 38 s
  (5 to 7 %), the same iterations; chgtol and trtol: slower; bypass on:
  33.3 s (18 %). So a point costs about 10 ms on one core in this piece
  (415 BSIM4 transistors, rbodymod 1, evaluated 3.1 times a point; the
  feedback divider is held in reset for its first 10 ns). Over whole runs
  it cost more: 16.8 to 17.9 ms a point in the sign-off run of 8e66731,
  on a machine that ran about 1.5 times slower that afternoon (the same
  20 ns piece: 62.5 s at 16:17 against 40.4 s at 13:20), and the kit's
  HSPICE-compatibility mode (ngbehavior=hsa, in which signoff runs every
  deck, and without which ngspice reads the kit's models otherwise) costs
  about 50 % a point (the 20 ns piece: 109 to 115 s with it, 72 to 77 s
  without, four runs side by side, the same iterations). The closed
  loop's 245,000 to 292,000 points (its stop time, 1.2 to 1.45 us from the
  step, is the model's settling time with its 20 % margin and the final
  32 cycles) cost 68 to 82 minutes in that run. The 20-minute aim needs
  about a quarter of that: fewer transistors, a loop that settles sooner,
  and a cheaper point. None of them is in this design.
- Cut (kept):
  - the model bench's oscillator sweep as two runs of eight bands side by
    side, with no settling run (its figures come from char_vco.sp): 623 to
    669 s a corner with all three corners side by side and two more runs
    beside them, against 1108 to 1191 s; the figures equal to the printed
    digit. That bench is the second to end at the start of a whole run,
    so the loop at fast starts sooner; it also sets the length of the
    planted MSB-leg fault, which reruns it.
  - the loop's settling run 200 ns (was 500 ns: the varactor bias is now
    stiff, its slowest node has about 40 ns): 45 s; the first runs'
    frequencies the same within 0.2 ppm at every corner.
- Found and cut: under the kit's HSPICE-compatibility mode
  (`ngbehavior=hsa`, which signoff's runs and the characteriser's use)
  ngspice solves every point of a `dc` sweep from scratch, and from
  scratch the pump and the self-biased bias block never converge by plain
  Newton, so every point of the pump decks' DC sweeps went through gmin
  stepping (char_cp.sp at fast: 426 gmin steppings, 121 s; 7 s without
  hsa). char_cp.sp's three sweeps are now quasi-static transients (vout's
  PWL at 10 mV a second, a corner at each point, tighter tolerances): the
  same figures at every corner but the last digit of code 0's sub-nA
  leakage, 13 to 22 s against 27 to 164 s, which the loop bench's
  one-band characterisation waits on. benches/cp.sp (the pump bench of
  `signoff/cp.toml`, 30 such sweeps, 2066 s at fast in the run of 379b50e)
  keeps its `dc` sweeps: that configuration runs beside `slorq.toml` and
  does not set the whole run's length. A first try of the same change
  there failed at once: that deck's UP and DN sources are pulse sources
  (their dc values set the sweeps' states, their pulses make the lock-like
  runs), so a 140 s ramp transient sees their 8 ns pulse train and stops
  (timestep too small at 1 ns); making it work needs those sources
  restructured, and the pump's signed-off figures rerun at three corners.
- Tried and not kept: a stop-time margin of 0.05 in place of 0.2 (about
  10 % fewer points). Checked on the sign-off run of 8e66731 by cutting
  each corner's record at that stop time and measuring it again with the
  same meas modules: still locked at every corner, but the transistors'
  settling time moves with the record's length (the 2 % band is taken
  about the final cycles' mean, and the phase error still drifts by a few
  ps over the last 130 ns): 0.832 to 0.802 us at typical, 0.844 to 0.802
  us at slow, so settle_err at slow would be 22.7 % against the row's 20 %.
  The margin stays 0.2.
- Result (`.ci/run` on a clean clone of 8e66731, 8 cores, an empty HOME):
  118.3 minutes, rc 0, every loop row met at every corner. The loop
  started at typical at once, at slow after 8.2 minutes and at fast after
  12.5 (was 7 and 18); slow's closed loop (292,289 points, 16.76 ms a
  point) was the longest path, 101 minutes of spec check; the faults 12.5
  minutes (was 21.7). Within 120 minutes, with no room, on a machine that
  ran about 1.5 times slower than in the morning. Still missed: the
  20-minute aim for one corner's loop on one core, and a whole run on 2
  cores within 120 minutes (about 6 core-hours of work in all).
- Not tried yet: a run that ends once the transistors have settled and
  held for their 32 cycles (a closed loop driven in pieces, each ended by
  a stop and resumed, with the settling read between them), which would
  save 10 to 22 % of the points at the three corners; fewer transistors in
  the retiming flop and the PFD; the pump bench's sweeps as quasi-static
  transients (its pulse sources restructured).

## Attempt 6 (kept): the HSPICE-compatibility mode's cost is the heap

- Seen: the 20 ns piece of the typical loop deck took 109 to 115 s with
  ngbehavior=hsa and 72 to 77 s without, four runs side by side, the same
  iterations; hsa must stay (it picks the kit's model bins otherwise:
  different nfactor, vsat, a0 in `showmod` for some instances).
- Cause (a development experiment on that deck, perf by address on the
  stripped binary, and the stored ngspice source read): in hs mode each
  call of a kit transistor is expanded by copying its subcircuit with all
  of its about 63 binned .model cards and then freeing the bins that do
  not fit; what the simulator builds next (instances, parse trees, matrix
  elements) fills those holes, spread over some 330 MB, and its device
  and sparse-matrix loops stall on memory. The expanded netlists are the
  same in both modes (415 M lines, identical).
- Fix: ngspice started with GLIBC_TUNABLES=glibc.malloc.mmap_threshold=2048
  (model/spice_run.py, for every ngspice run of the loop bench and the
  characteriser): 34.6 to 37.2 s against 56.4 to 79.0 s for the same 20 ns
  piece under hsa, every written column byte-identical, 12,662 iterations
  both. (jemalloc, or a flattened deck, gave the same; not used.)
- In a whole `.ci/run` of 8e22d97 the closed loops at typical and fast
  took 12.31 and 12.25 ms a point (17.56 and 17.94 in the run of 8e66731),
  the same figures to the printed digit; the loop benches 3929 and 3351 s.
  That run's end (the loop at slow, the faults) was not seen before these
  lines were written.

## Attempt 7: the loops get whole cores from the start; the pump bench's sweeps; progress

- Seen: a clean-clone `.ci/run` took 118.4 minutes on 8 cores (98.7 % of
  CI's 120) and 427 CPU-minutes. Its three loop benches (55 to 65 minutes
  each on a whole core) took 74 to 93 minutes, their closed loops starting
  20 to 30 minutes in; the model bench took 21 to 22 minutes a corner
  against 4 alone; `signoff/cp.toml`'s pump bench at fast 3233 s.
- How signoff schedules a configuration (its `signoff help spec` and
  `project` pages, and its installed code, read only): `signoff run` runs
  its checks side by side but for the last ones (goals, faults), which
  start once every other check has ended. The spec check lists the runs
  that its rows need, (bench, corner or sample), in the order of the
  rows in the limits file and each row's corners in the corners' order,
  each run once, and hands them in that order to a pool of max(2, -j)
  threads; each tool run takes one of -j "cores" (default: the machine's),
  and a command bench counts as one whatever it starts. A bench that no
  row reads is not run ("not run, as no row uses them": slorq.toml's cp,
  bias, cp_pulse, lf, pfd, retime, div, loop_behav). Each fault is planted
  in a copy and rerun there with -j (cores / number of faults).
- What that meant here: slorq.toml's runs are osc (typical, slow, fast),
  model (three), noise (slow), loop (three), quad (30 samples, three
  corners), logic, reset, bringup, flow. With -j 8 the loop at typical was
  the 8th run and started at once; at slow and fast the loop waited for
  the first two of the seven before it to end. Meanwhile the model benches
  ran four ngspice runs each, the noise bench and each loop's
  characterisation two, cp.toml three pump runs and its layout checks:
  some 22 processes on 8 cores in the first minutes, all at one priority,
  so that every loop's preliminaries (4 minutes on a whole core) took 20
  to 30.
- Changed:
  - `make signoff` gives slorq.toml `-j 10` (or the cores, if more): the
    loops, the 8th to 10th runs, start at once.
  - cp.toml's whole run is at nice 10 (`make signoff`), and slorq.toml's
    command benches model and noise lower their own priority to nice 10
    (model/spice_run.py run_in_background, called by
    model/characterise.py for those two benches); their time-outs went from
    20 to 45 minutes (doubled by patience). At nice 10 against 0 a process
    gets about a tenth of a core that it shares with a loop. The loops, the
    oscillator and quadrature decks (signoff's own ngspice runs, which the
    project cannot renice) and the logic's benches stay at 0: at most 9
    processes at 0 while the loops' characterisations run two decks each
    (with three oscillator decks), 6 once the loops run one deck each until
    the oscillator benches end, and up to 10 while the quadrature samples
    run (a few minutes).
  - The pump bench of cp.toml (benches/cp.sp): its sweeps are quasi-static
    transients: 138 s alone at fast against 1061 s, every printed line the
    same at the three corners
    (docs/failures/layout-extracted-bench-time.md).
  - The loop bench's preliminaries: the oscillator's settling run reads the
    preset's band, vt0 and reference alone, so the characteriser starts it
    beside the rest of the preset (the pump's gain at the preset's code and
    vt0, a deck being added in the model's work) and the loop bench checks
    that it is the preset's (benches/loop.py settle_preset, run(start=)).
    Nothing else in them is independent: the first runs are a search (each
    run's vt0 from the last one's frequency), the probe needs the accepted
    first run's first edge (for its stop time and the closed loop's, which
    must be the same: the divider's start is a race that the stop time can
    turn, docs/failures/loop-divider-start-differs.md), and the
    characterisation's oscillator sweep, which the preset's vt0 needs, is
    its critical part (the pump, filter and tuning-input decks beside it
    end sooner). So no speculative probe or first run was tried.
  - Progress: the loop bench writes each stage and each first run's
    frequency error in its log, and the closed loop's simulated time every
    50 s (ngspice's own "Reference value" records, which signoff's
    .spiceinit turns off with `set norefvalue`: the closed-loop run gets a
    copy without that line; `unset norefvalue` does not turn them back on
    in ngspice 45); `make`, `make sim` and the other targets that simulate
    show the bench's log as it grows.
- Runs (the loop bench at typical stopped after its preliminaries,
  LOOP_DEV_TSTOP_US = 0.06, `signoff sim signoff/slorq.toml loop --corner
  typical`, in two copies of the last commit's tree, the first as it is,
  the second with this attempt's benches/loop.py, model/characterise.py's
  bench_loop and model/spice_run.py; extracted pump, schematic other
  blocks; machine load 3 to 6): preset.json the same (band 6, code 15,
  vt0 0.6916 V, tstop_s 1.33278 us from the step, model settling
  0.897319 us); the settling run's, the two first runs', the probe's and
  the closed loop's decks the same but for the copies' paths; the first
  runs' frequencies the same (-502.7 ppm at 0.6916 V, then -25.4 ppm at
  0.7163 V), their records, the probe's (first edge 13.8144 ns) and the
  60 ns closed loop's byte-identical, with ngspice's progress records on
  in the second. The stages took 24 to 26 s (characterisation), 47 to 48
  s (settling run), 47 to 81 s a first run and 34 to 47 s (probe): 3.9 to
  4.4 minutes before the closed loop. The settling run beside the preset
  saves nothing on that tree (its preset has no ngspice run) and up to
  the shorter of the two runs where the preset measures the pump's gain;
  that deck failed at typical when it was tried in the working tree
  (time step too small), so its time was not measured.
- Expected effect on a whole run (estimated from these runs, not run
  whole): the three loops start at once on whole cores, their
  preliminaries about 4 minutes, their closed loops 245,000 to 292,000
  points at the 12.3 ms a point of the run of 8e22d97 (50 to 60 minutes),
  so the spec check about 55 to 65 minutes; then the faults (the loop at
  typical with UP and DN swapped, about 4 minutes of preliminaries and
  0.22 us of closed loop, some 13 minutes; the model bench at three
  corners beside it); so slorq.toml about 70 to 80 minutes and the whole
  `.ci/run` with its tests about 75 to 85 minutes on 8 cores. cp.toml's
  pump bench no longer costs 15 CPU-minutes at fast. A 2-core machine
  still needs at least half the run's CPU time, some 200 minutes: not
  within CI's 120. `.ci/run` now prints the whole run's wall and CPU time
  and each configuration's at its end.
- Measured (`.ci/run` on a clean clone of 32c2210, an empty HOME, 8 cores,
  nothing else running; the redrawn pump, the new oscillator and table):
  67.7 minutes of wall time, rc 0, and 337.7 CPU-minutes of every process
  it started (so at least 168.8 minutes on 2 cores: still not within CI's
  120). slorq.toml 62.2 minutes (spec 2946 s, faults 786 s), cp.toml 24.5
  minutes beside it at nice 10. The loop benches 2771 / 2935 / 2469 s, their
  closed loops 40.8 / 44.2 / 35.8 minutes for 284,357 / 325,321 / 236,031
  points (about 8.6 / 8.2 / 9.1 ms a point, with the model and noise
  benches beside them for the first 26 minutes); the 20-minute aim for one
  corner's loop on one core is still missed by about a factor of 2.

## Attempt 8 (kept): the landing of 5606432 past 120 minutes; KLU, the model bench's pool, nice 19

- Seen: the landing of 5606432 did not finish within CI's 7200 s. Its log
  ends in the faults, after the spec check's notes; cp.toml had ended at
  37.7 minutes (29.4 CPU-minutes). The clean-clone run of 9a15b96 on this
  machine had taken 123.6 minutes (spec 4817 s, faults 2245 s), and in its
  faults the planted cp_msb_leg_half_bandwidth, which reruns the model
  bench at the three corners one after the other (signoff gives each fault
  -j 1), took 37 of those minutes; its loops 58 to 80 minutes each.
- Where the model bench's time went (typical, `signoff sim ... model`, the
  machine otherwise quiet, the pool of four of the time): 663 s of wall
  time and 22.4 CPU-minutes; the sweep's halves 249 and 252 s, the pump's
  gain deck 573 s (ten points at about 58 s each: 9,744 points of PFD,
  extracted pump, bias block and filter at 5 ps), char_cp 62 s, char_vco
  65 s, char_retime 63 s, char_pfd 38 s. In the gain deck's transient
  (`rusage all`, one point) Sparse 1.3's factorisation took 17.4 s of
  57.6 s.
- KLU against Sparse 1.3 (each pair side by side, the same deck but the
  `.options klu` line): the gain deck's point 38.2 against 57.6 s of
  transient, the same iterations, the same printed figures; char_cp 33
  against 57 s and char_pfd 27 against 34 s, the same figures; the pump
  bench of cp.toml at typical 168 against 313 s, every printed figure the
  same; the loop deck at typical (this tree), the first 30 ns 74.2
  against 87.4 s (22,668 against 18,711 iterations: KLU's first nanoseconds
  took more), 30 to 60 ns 36 against 65 s (18,846 against 18,844
  iterations), the tank's record within 1.6 mV of Sparse's over the first
  30 ns; in the whole typical bench, the closed loop ran at 33.5 ns of
  simulated time a minute against 20.5 with Sparse (two loop benches side
  by side, the machine's load 3 to 4). The oscillator's sweep deck (no
  pump) took 32 against 31 s: no gain, so it keeps Sparse.
- KLU breaks `.noise`: the noise decks keep Sparse.
- Changed:
  - `.options klu` in benches/loop.sp, char_cp_gain.sp, char_cp.sp,
    char_pfd.sp and cp.sp;
  - the model bench's decks in one pool of up to 8 runs (no more than the
    cores): the sweep in four parts, the gain deck one run a voltage (both
    codes in each), each other deck alone. At typical its figures equal
    the bench's before to the printed digit; 285 s of wall time (a pool of
    six) with two loop benches and two pump benches beside it, against
    663 s alone;
  - the model and noise benches and cp.toml at nice 19 (was 10): with the
    pool at nice 10, three model benches (24 runs) shared the cores with
    the loops, and the loop at typical ran at 24.5 ns a minute against
    33.5 (CFS gives a nice-10 run about a tenth of a nice-0 one's share, a
    nice-19 run about 1.5 %);
  - `make test` runs the tests (pytest, the real-number models' benches:
    about 4 minutes of one core) beside the sign-off runs, not before;
  - the characteriser and the loop bench write ngspice's standard error
    beside its log, not into it: with KLU's lines in the log, char_cp.sp at
    slow had a note land inside a figure's line (`iup_c12_a =
    0.000309Note: vout: dc value used ...`) and the model bench failed
    (ngspice buffers its standard output, not its standard error).
- Run (`signoff sim signoff/slorq.toml loop --corner typical` on a7e680e's
  benches, KLU; extracted pump, schematic other blocks; a second loop
  bench with Sparse, model benches at two corners and pump benches beside
  it for its first 30 minutes, alone after): locked = 1, phase error
  23.43 ps, pe_pp 5.20 ps, spur -90.52 dBc (spectrum -84.10 dBc), power
  36.589 mW, settle_err 1.73 %, overshoot_err 8.62 %: the sign-off run of
  9a15b96 (Sparse) gave 23.45 ps, -90.68 / -84.1 dBc, 36.59 mW, 1.73 %,
  8.6 %. The closed loop 282,778 points, 3.15 iterations a point, 2916 s
  of analysis (10.31 ms a point, against 13.28 in that sign-off run); the
  bench 3330 s of wall time. Still missed: the 20-minute aim (49 minutes
  of closed loop on one core here).
- Result (`.ci/run` on a clean clone of dfc5311, an empty HOME, 8 cores,
  nothing else running): 67.8 minutes of wall time, rc 0, both
  configurations SIGNOFF PASS, 372.6 CPU-minutes (a 2-core machine would
  need at least 186 minutes). slorq.toml's spec check 3140 s and faults
  827 s (was 4817 and 2245 s in the run of 9a15b96); the closed loops
  8.17 / 8.34 / 8.50 ms a point at typical / slow / fast (38.5 / 46.4 /
  33.9 minutes), the loop benches 2638 / 3128 / 2371 s; the fault
  cp_msb_leg_half_bandwidth 13.7 minutes (its three model benches 196 to
  272 s each). The run before it, of 549eb59, took 71.9 minutes and failed
  on the flow alone (docs/failures/flow-inherited-make-flags.md).
- Still missed: the 20-minute aim a corner on one core (34 to 46 minutes of
  closed loop), and the whole run on 2 cores within 120 minutes.
