# Slorq over the whole range of temperature and supply

The specification's range is -40 to 85 C at 1.71 to 1.89 V. Signoff's
three corners pair each process with one temperature and one supply
(typical: tt, 27 C, 1.8 V; slow: ss, 85 C, 1.71 V; fast: ff, -40 C,
1.89 V; signoff/slorq.limits.toml). A part meets every combination, so
these development runs (not a sign-off check, not in CI) take each process
corner at both ends of temperature and both ends of supply: 3 x 2 x 2 = 12
combinations.

## How the runs were made

- Tree: commit 24430cb as committed (an export of it, so that no other
  uncommitted work in the tree was simulated), plus this change's files:
  model/characterise.py (the oscillator runs' lengths from the start-up
  they measure, docs/failures/char-osc-run-lengths.md; the varactor
  gate areas; the noise bench's entry moved to model/noise.py),
  model/spice_run.py (SLORQ_MAX_RUNS, SLORQ_NICE), model/noise.py (its
  entry) and model/pvt.py (these runs). No block and no bench file
  differs from 24430cb.
- Netlist: what signoff hands the model bench, written by `signoff sim
  signoff/slorq.toml model --corner typical` on 24430cb: the pump's
  extracted layout (capacitance only, parallel cells merged) and every
  other block's schematic. Every figure below is of that netlist:
  "extracted (pump), schematic (other blocks)".
- Models: for each combination, signoff's header for its process's corner
  (typical for tt, slow for ss, fast for ff: the kit's sections and the
  resistor and capacitor corner signoff pairs with it), with `.temp` and
  `.param vdd=` set to the combination (model/pvt.py headers).
- Benches: the block benches retime, pfd and div as signoff builds their
  decks, and the characteriser's bench `model` (model/characterise.py
  model, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP
  and SIGNOFF_CORNER set as signoff sets them), all with ngspice 45 on one
  thread a run, at most two runs at a time:

      python3 model/pvt.py decks build/dev/pvt COMBO... --bench retime --bench div --bench pfd
      python3 model/pvt.py model build/dev/pvt COMBO... --runs 1
      python3 model/pvt.py table build/dev/pvt

- Dates: all on 2026-12-21; each row gives the time its run finished.
- Signoff's own corners: ss 85 C 1.71 V and ff -40 C 1.89 V are signoff's
  slow and fast corners; their model-bench figures are those of the whole
  sign-off run of 24430cb (the characteriser before this change; at those
  corners its oscillator runs take one run each, with the same decks, so
  the new characteriser gives the same figures), and tt 27 C 1.8 V is its
  typical corner. The block benches retime and div were run at both here.

## Figures

Each table holds the figures of one bench as it printed them (model/pvt.py
table), one row a combination run, with the time its run finished; a
failed run is a row that says FAILED with its error line and no figure.
The figures are the benches' own (their headers define them). f_lo_ghz
and f_hi_ghz are the lowest and highest frequency of the characteriser's
sweep (16 bands at seven tuning points, its params.json; the
specification's rows osc_low_end and osc_high_end read the osc bench,
whose end points are the same 0.4 and 1.4 V). osc_start_max_ns is the
latest time at which a point of the sweep first reached 1 V pp, and
osc_window_ns where its measuring window opened; vco_start_ns the
settling run's start after en (docs/failures/char-osc-run-lengths.md).
Limits of the specification met at every combination run with the model
bench: bw_min_mhz at least 1.5, bw_max_mhz at most 4.0, pm_min_deg at
least 50, lock_time_us at most 10, f_lo_ghz at most 3.904, f_hi_ghz at
least 4.096. The block benches' figures have no row of the specification.

### retime (benches/retime.sp)

| combination | window_pos_ps | window_neg_ps | q_lock_max_v | q_out_min_v | q_tcq_ps | dly_rise_ps | finished |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 781.2 | 781.2 | 0.001362 | 1.706 | 301.6 | 1110 | 2026-12-21 10:20 UTC |
| ss, -40 C, 1.89 V | 562.5 | 562.5 | 0.001287 | 1.886 | 238.1 | 834.7 | 2026-12-21 11:19 UTC |
| ss, 85 C, 1.71 V | 806.2 | 806.2 | 0.001934 | 1.706 | 287.2 | 1153 | 2026-12-21 10:49 UTC |
| ss, 85 C, 1.89 V | 643.8 | 643.8 | 0.001857 | 1.886 | 238.6 | 941.9 | 2026-12-21 11:24 UTC |
| ff, -40 C, 1.71 V | 600 | 600 | 0.001034 | 1.706 | 195.1 | 813.6 | 2026-12-21 11:28 UTC |
| ff, -40 C, 1.89 V | 437.5 | 437.5 | 0.001014 | 1.886 | 157.9 | 624.1 | 2026-12-21 10:36 UTC |
| ff, 85 C, 1.71 V | 581.2 | 581.2 | 0.001531 | 1.706 | 191.7 | 828 | 2026-12-21 11:35 UTC |
| ff, 85 C, 1.89 V | 468.8 | 468.8 | 0.001578 | 1.886 | 162.3 | 687.2 | 2026-12-21 10:32 UTC |
| tt, -40 C, 1.71 V | 693.8 | 693.8 | 0.001154 | 1.706 | 241.9 | 946.9 | 2026-12-21 10:56 UTC |
| tt, -40 C, 1.89 V | 506.2 | 506.2 | 0.001201 | 1.886 | 193.6 | 718.5 | 2026-12-21 11:05 UTC |
| tt, 85 C, 1.71 V | 681.2 | 681.2 | 0.001688 | 1.706 | 233.1 | 966.7 | 2026-12-21 11:12 UTC |
| tt, 85 C, 1.89 V | 543.8 | 543.8 | 0.001702 | 1.886 | 195.7 | 795.5 | 2026-12-21 11:03 UTC |

### pfd (benches/pfd.sp)

| combination | reset_pulse_ps | dead_zone_ps | monotonic | slope_zero | gain_err_pct | cp_slope_ratio | q0_c15_worst_fc | up_dn_skew_ps | fmax_mhz | finished |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 387.8 | 0 | 1 | 1.004 | 1.056 | 1.085 | 18.22 | 0.648 | 500 | 2026-12-21 10:30 UTC |
| ff, 85 C, 1.89 V | 251.7 | 0 | 1 | 1.012 | 1.713 | 1.075 | 10.54 | 0.514 | 1000 | 2026-12-21 11:45 UTC |

### div (benches/div.sp)

| combination | div2_fmin_ghz | div2_fmax_ghz | div8_fmax_ghz | i_div2_ma | i_div8_ua | finished |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 0.25 | 6.5 | 4 | 2.594 | 58.52 | 2026-12-21 10:17 UTC |
| ss, -40 C, 1.89 V | 0.25 | 6.5 | 6 | 2.708 | 65.62 | 2026-12-21 11:23 UTC |
| ss, 85 C, 1.71 V | 0.25 | 5.5 | 5 | 2.424 | 61.9 | 2026-12-21 10:54 UTC |
| ss, 85 C, 1.89 V | 0.25 | 5.5 | 6 | 2.564 | 69.03 | 2026-12-21 11:27 UTC |
| ff, -40 C, 1.71 V | 0.25 | 8 | 6 | 2.579 | 57.73 | 2026-12-21 11:34 UTC |
| ff, -40 C, 1.89 V | 0.25 | 8 | 7 | 2.647 | 64.58 | 2026-12-21 10:46 UTC |
| ff, 85 C, 1.71 V | FAILED: ERROR: at the nominal point a current measure failed, or fb is not at 125 MHz |  |  |  |  | 2026-12-21 11:35 UTC |
| ff, 85 C, 1.89 V | FAILED: ERROR: at the nominal point a current measure failed, or fb is not at 125 MHz |  |  |  |  | 2026-12-21 10:33 UTC |
| tt, -40 C, 1.71 V | 0.25 | 7 | 5 | 2.594 | 58.25 | 2026-12-21 11:01 UTC |
| tt, -40 C, 1.89 V | 0.25 | 7 | 6 | 2.68 | 65.2 | 2026-12-21 11:11 UTC |
| tt, 85 C, 1.71 V | 0.5 | 5.5 | 6 | 2.444 | 60.8 | 2026-12-21 11:17 UTC |
| tt, 85 C, 1.89 V | FAILED: ERROR: at the nominal point a current measure failed, or fb is not at 125 MHz |  |  |  |  | 2026-12-21 11:03 UTC |

### model (the characteriser's bench model)

| combination | bw_min_mhz | bw_max_mhz | pm_min_deg | lock_time_us | f_lo_ghz | f_hi_ghz | osc_start_max_ns | osc_window_ns | vco_start_ns | vco_settle_ns | icp_c08_ua | mismatch_max_pct | reset_pulse_ps | window_ps | iref_vco_ua | iref_cp_ua | finished |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 2.031 | 3.254 | 55.1 | 6.442 | 3.52 | 4.136 | 10.83 | 18 | 11 | 17.64 | 234.5 | 0.5035 | 387.8 | 785.2 | 98.44 | 19.71 | 2026-12-21 11:20 UTC |
| ff, 85 C, 1.89 V | 2.325 | 3.069 | 55.41 | 8.015 | 3.862 | 4.435 | 1.23 | 10 | 3 | 42.35 | 258.4 | 1.3 | 251.7 | 468.8 | 107.6 | 21.55 | 2026-12-21 11:37 UTC |
| tt, -40 C, 1.71 V | 1.964 | 3.318 | 56.26 | 6.767 | 3.698 | 4.297 | 2.385 | 10 | 4.5 | 10.56 | 257 | 0.5999 | 320.9 | 691.4 | 107.7 | 21.56 | 2026-12-21 12:00 UTC |
| tt, 85 C, 1.89 V | 2.249 | 2.973 | 56.57 | 7.999 | 3.686 | 4.275 | 1.831 | 10 | 3.5 | 10.61 | 228.9 | 0.7418 | 286.2 | 550.8 | 95.63 | 19.13 | 2026-12-21 12:06 UTC |

### model at signoff's corners (the whole sign-off run of 24430cb, the characteriser before this change)

| combination | bw_min_mhz | bw_max_mhz | pm_min_deg | lock_time_us | f_lo_ghz | f_hi_ghz | vco_settle_ns | icp_c08_ua | mismatch_max_pct | reset_pulse_ps | window_ps | iref_vco_ua | iref_cp_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V (typical) | 2.314 | 3.107 | 56.57 | 7.999 | 3.692 | 4.284 | 8.817 | 243 | 0.1046 | 299.3 | 585.9 | 101.5 | 20.33 |
| ss, 85 C, 1.71 V (slow) | 1.625 | 2.927 | 55.87 | 6.767 | 3.516 | 4.125 | 8.915 | 205.9 | 0.1788 | 399.9 | 808.6 | 86.48 | 17.34 |
| ff, -40 C, 1.89 V (fast) | 2.287 | 3.381 | 54.61 | 7.163 | 3.866 | 4.444 | 8.755 | 295.3 | 0.2385 | 239 | 445.3 | 122.9 | 24.62 |


## Failures

- div, at ff 85 C 1.89 V, ff 85 C 1.71 V and tt 85 C 1.89 V: the second
  div2_cml (the feedback path's, clocked by the quadrature divider's I
  pair) does not divide; fb's first two rising edges come 3.99, 3.98 and
  5.00 ns apart instead of 8 ns, and the bench's nominal point fails with
  no figure. A block of the lock path: the loop's feedback would run fast
  there. Cause and figures: docs/failures/pvt-div2-feedback-ff-hot.md.
  Fixed after these runs: the second divider's loads at rl = 4.5 um
  (analog/div2_cml.spice's parameter; the quadrature divider keeps 2.5 um).
  With it the div bench divides by 32 at all twelve combinations and at
  signoff's three corners (`python3 model/pvt.py decks ... --bench div` on
  the working tree with the redrawn phase buffers and the new loads,
  2026-12-21; schematic; the table of that rerun is in the note). The div
  table above is of the earlier blocks and is kept as the record of the
  failure.
- The characteriser's oscillator runs, fixed in length:
  - at ff 85 C 1.89 V the settling run's first span does not settle (a
    tail of about 45 ns): bench model failed there, the oscillator not
    characterised at all;
  - at ss -40 C 1.71 V the oscillator starts far later (the sweep's points
    reach 1 V pp at up to 10.83 ns, its fixed window opened at 10 ns): the
    sweep read a tank still starting, up to 10.4 MHz low, without a word.
  Fixed (model/characterise.py): every oscillator run's length now follows
  the start-up and settling that it measures, with a bounded count, and a
  tank that does not start fails plainly; docs/failures/char-osc-run-lengths.md.
  The rows above are the fixed characteriser's: at ss -40 C 1.71 V the
  sweep's parts ran again with their windows at 13 and 18 ns, at ff 85 C
  1.89 V the settling run again to 300 and 500 ns.

## Seen beside the failures

No row of the specification reads these, but they leave what the blocks'
headers state for signoff's corners:

- pfd: cp_slope_ratio 1.085 at ss -40 C 1.71 V and 1.075 at ff 85 C
  1.89 V, where analog/pfd.spice's header chose its reset pulse to keep
  every corner within 5 % (1.026 to 1.036 there); q0_c15_worst_fc 18.22 fC
  at ss -40 C 1.71 V (4.53 to 7.51 fC at signoff's corners).
- The pump's largest UP/DN mismatch of its DC currents (mismatch_max_pct)
  1.30 % at ff 85 C 1.89 V, 0.50 to 0.60 % at ss and tt -40 C 1.71 V,
  against 0.10 to 0.24 % at signoff's corners.
- The oscillator's settling after en (vco_settle_ns) 42.35 ns at ff 85 C
  1.89 V and 17.64 ns at ss -40 C 1.71 V, against 8.8 to 8.9 ns at
  signoff's corners; the lock times on the model (which carry it) stay
  within 6.4 to 8.0 us.

## The closed loop at a combination (`make loop-pvt COMBO=...`)

`make loop-pvt COMBO=PROCESS/TEMP/VDD` (model/pvt.py loop; not in CI)
runs the loop bench at one combination as bench loop runs it at another
reference: the combination's header as above, the whole characterisation
there, the band and pump code that the logic on the model picks at
125 MHz, then benches/loop.py's five stages. Two ngspice runs at a time
while characterising, one for the closed loop. Every run is recorded in
build/dev/pvt/NAME/loop.json (exit code, error lines, figures, wall
time), a run that fails or does not lock as FAILED with its figures, and
`python3 model/pvt.py table build/dev/pvt` gives the loop's table beside
the others. The cells default to those of one typical model run
(model/pvt.mk); PVT_CELLS names another netlist of the same cells.

Runs (2026-12-22; `make loop-pvt COMBO=... PVT_CELLS=...`, and for tt
27 C 1.8 V, signoff's typical corner, `python3 model/pvt.py loop
build/dev/pvt tt/27/1.8 --runs 1 --cells ...`; the pump's
extraction, every other block's schematic (the oscillator's schematic
before it was drawn and resized, with its estimated wire loads: these runs
hold neither the drawn oscillator nor the filter re-derived for it),
div8_tspc with its reset release retimed to its clock (docs/failures/loop-pvt-ff-hot.md; the last
row on the latch's first sizing, the others on the present one); the cells
assembled from signoff's copy of the pump's extraction and the blocks'
schematics, the same lines as a model run's cells.spice in another order;
wall_min is the whole run, characterisation included, on a machine shared
with other work, load 8 to 10 on 8 cores):

| combination | preset_band | preset_icp | vt0_v | locked | phase_error_ps | spur_fft_dbc | spur_phase_dbc | spur_dbc | power_mw | settle_us | settle_err_pct | overshoot_pct | overshoot_err_pct | gain_est_ratio | fb_first_period_ns | vtune_out_of_range_us | wall_min | finished |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 2 | 11 | 0.6996 | 1 | 74.26 | -76.06 | -76.82 | -78.29 | 32.48 | 0.954 | 3.108 | 19.31 | 6.441 | 0.9595 | 7.996 | - | 40 | 2026-12-22 10:21 UTC |
| ff, 85 C, 1.89 V | 12 | 14 | 1.161 | 1 | 21.2 | -76.96 | -77.5 | -76.54 | 47.75 | 0.8039 | 3.868 | 22.44 | 9.922 | 0.8871 | 7.998 | - | 31 | 2026-12-22 10:26 UTC |
| tt, 27 C, 1.80 V | 7 | 12 | 1.181 | 1 | 26.6 | -80.3 | -80.42 | -91.31 | 37.12 | 0.9085 | 0.6912 | 19.95 | 8.697 | 0.957 | 7.998 | - | 39 | 2026-12-22 10:47 UTC |
| ff, 85 C, 1.89 V (latch's first sizing) | 12 | 14 | 1.161 | 1 | 21.21 | -76.91 | -77.47 | -76.54 | 47.75 | 0.8039 | 3.862 | 22.43 | 9.916 | 0.8871 | 7.998 | - | 29 | 2026-12-22 09:41 UTC |

- Against the rows of signoff/slorq.limits.toml (which judge the three
  corners, not these combinations): every run locks; static phase error
  21.2 ps at ff 85 C 1.89 V and 74.3 ps at ss -40 C 1.71 V (the row's
  100 ps met, its 40 ps stretch not at ss -40 C 1.71 V); spur_dbc and
  spur_fft_dbc -76 to -78 dBc; gain_est_ratio 0.887 and 0.960 (0.85 to
  1.15); settle_err_pct 3.1 to 3.9 and overshoot_err_pct 6.4 to 9.9 (20).
  power_mw 47.75 mW at ff 85 C 1.89 V (the 40 mW row is for the typical
  corner only) and 32.48 mW at ss -40 C 1.71 V.
- Cost a point of the closed loop, the two runs side by side: ss -40 C
  1.71 V 315,436 points at 3.07 iterations a point, 5.39 ms a point
  (1,699 s of analysis for 1.577 us); ff 85 C 1.89 V 243,805 points, 3.08
  iterations, 5.34 ms (1,302 s for 1.219 us). At the same pace (46 and
  48 ns of simulated time a minute over the same ten minutes). tt 27 C
  1.8 V, run next (partly beside ff 85 C 1.89 V): 283,521 points, 3.09
  iterations, 4.93 ms a point (the last whole sign-off run's typical loop:
  4.94 ms). So at ss -40 C 1.71 V the closed loop costs 1.09 times
  typical's a point and a simulated microsecond (the same 5 ps step), within
  twice typical's. Its figures at typical: those of the last sign-off run
  within 0.1 ps of static phase error, 0.3 dB of spur and 0.01 mW. The
  closed loop at ss -40 C 1.71 V stalled nowhere: its progress lines came
  about every 50 s, at 34 to 68 ns of simulated time a minute from the first
  (41.5 ns after 0.8 min). A 60 ns piece of the same deck with
  div8_tspc before the latch (the same preset) gave the same first
  feedback edge (13.94 ns) and ran on with no stall (3.14 iterations a
  point). So a 2.6-fold cost and a stall near 22 ns, seen in an earlier
  development run at this combination, were not
  seen here; their cause is not found. Not followed further: a
  development copy of the deck at ss -40 C 1.71 V on a preset not its own
  (band 3, code 11, vt0 0.9 V, the reference placed from that deck's own
  first edges) stopped with `Timestep too small` (trouble at node vddp,
  the VDD pad) at 18.81 ns, the falling edge of the reference's one-pulse
  source, after 6.7 Newton iterations a point over its 3,785 points.


## The closed loop on the drawn oscillator (`make loop-pvt`, 2026-12-22)

Runs of `make loop-pvt COMBO=... PVT_CELLS=...` on bff1ae5's circuits
(the same as 12a11ab's: the drawn oscillator's and the pump's
extractions, every other block's schematic, the filter re-derived for the
oscillator's load, div8_tspc with its release latch), the cells those of
the typical model bench of the whole run of 12a11ab (its cells.spice);
eight started side by side at 12:03 UTC on 8 cores with other work (the
end of that whole run, and from 12:45 the next whole run beside two of
them), so wall times here are of a loaded machine. Four were stopped
for time at 12:41 UTC, their loops part-way (recorded as FAILED by
model/pvt.py because their ngspice runs were killed, not by the design):
ff -40 C 1.71 V, ss -40 C 1.89 V, tt -40 C 1.71 V, tt 85 C 1.89 V; their
characterisation and model ran (worst margin 55.9 / 55.1 / 56.3 / 56.9
deg, bandwidth 2.05 to 3.17 / 2.39 to 3.27 / 1.92 to 3.26 / 2.00 to 3.04
MHz). Signoff's fast corner (ff -40 C 1.89 V) and slow corner (ss 85 C
1.71 V) are the whole run's loop benches (the datasheet's closed-loop
section).

| combination | band / code | vt0 (V) | locked | phase error (ps) | spur_dbc / spur_fft_dbc (dBc) | power (mW) | settle_err / overshoot_err (%) | gain_est_ratio | model margin (deg), bandwidth (MHz) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.71 V | 10 / 12 | 1.086 | 1 | 23.01 | -76.16 / -76.61 | 37.97 | 0.01 / 7.10 | 0.966 | 54.66, 1.68 to 3.15 | 43.6 |
| ff, 85 C, 1.89 V | 10 / 12 | 1.263 | 1 | 23.51 | -71.86 / -73.04 | 47.92 | 0.54 / 4.52 | 0.979 | 56.44, 2.03 to 3.03 | 46.2 |
| ss, 85 C, 1.89 V | 3 / 10 | 0.783 | 1 | 4.54 | -76.52 / -76.82 | 37.76 | 8.94 / 10.58 | 1.120 | 56.21, 2.07 to 3.07 | 66.1 |
| ss, -40 C, 1.71 V | 3 / 10 | 0.672 | 1 | 75.62 | -70.73 / -71.46 | 32.79 | 1.92 / 11.92 | 0.948 | 55.08, 2.06 to 3.47 | 64.5 |

- Every run that finished locks, with every figure inside the rows'
  limits of signoff/slorq.limits.toml (which judge the three corners, not
  these combinations) but the power at ff 85 C 1.89 V (47.9 mW; the 40 mW
  row is the typical corner's) and the 40 ps stretch of the static phase
  error at ss -40 C 1.71 V (75.6 ps; the 100 ps row met). The model's
  worst margin at ff 85 C 1.71 V, 54.66 deg, is under the 55 deg aimed at
  (the row's 50 met).
- Not run: the loop at ff -40 C 1.71 V, ss -40 C 1.89 V, tt -40 C 1.71 and
  1.89 V, tt 85 C 1.71 and 1.89 V on the drawn oscillator (signoff/pending,
  loop_pvt_drawn).

## Not run

- The model bench at tt -40 C 1.89 V, tt 85 C 1.71 V, ss -40 C 1.89 V,
  ss 85 C 1.89 V, ff -40 C 1.71 V and ff 85 C 1.71 V: not run for time
  (17 to 33 minutes a combination here, one ngspice run
  at a time beside the block benches on a machine shared with other
  work). ss 85 C 1.71 V and ff -40 C 1.89 V are signoff's slow and fast
  corners (their row above is the sign-off run's).
- The pfd bench (10 to 11 minutes a run) at every combination but ss
  -40 C 1.71 V and ff 85 C 1.89 V: not run for time (its run at tt -40 C
  1.71 V was stopped unfinished, to give its core to the model bench).
- The osc, cp, cp_pulse, bias, lf, quad and noise benches at the new
  combinations: not run (the osc bench takes 13 to 14 minutes a corner).
  The loop at the ten combinations other than ff 85 C 1.89 V and ss
  -40 C 1.71 V: not run (about 30 to 40 minutes each with
  `make loop-pvt`). The model
  bench's sweep gives the tuning range's ends, and its characterisation
  the pump's currents, the PFD's pulse and the lock detector's window.
- The block benches at tt 27 C 1.8 V (signoff's typical corner): not run
  here.
- Fixed-length oscillator runs outside the characteriser were left as they
  are and not run at the new combinations: the noise bench's oscillator
  runs (model/noise.py run_osc: the frequency from 10 ns, the first kick
  at 12 ns) and the loop bench's settling run (benches/loop.py). At ss
  -40 C 1.71 V the tank reaches its swing only after 10 ns in the lowest
  bands (docs/failures/char-osc-run-lengths.md).
