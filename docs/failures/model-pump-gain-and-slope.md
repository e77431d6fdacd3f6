# model: bandwidths on the pump's DC current and on chord slopes; agreement rows that could not see a gain error

## What was seen

- The loop model (model/bands.py, the model bench's rows and the
  pump-current table) took the pump's DC current per code
  (benches/char_cp.sp) as Icp. On a moving output the pump delivers less:
  the switched node that follows the output during a pulse keeps its share
  of the charge (cp-long-pulse-charge-sharing.md).
- The model's tuning gain was the chord slope of each 0.25 V segment of
  the characteriser's five-point sweep (benches/osc.sp).
- The agreement rows (loop.settle_err_pct, loop.overshoot_err_pct) read the
  transistor record against the mean of its own last 10 % (meas/step.py)
  and the model on a long record of its own against zero (model/loop.py).

## Measured (development runs; extracted pump, schematic other blocks)

### The tuning gain

benches/osc.sp run with 21 points 0.05 V apart (16 bands, `npt` 21,
typical and slow, the characteriser's corner header and netlist;
`build/dev/model/fine`). Slope at 0.4 V / peak / 1.4 V, MHz/V, typical:
band 0 55 / 100 / 40, band 8 45 / 90 / 39, band 15 37 / 80 / 38. The old
chord slopes of band 0 were 67.6 92.9 96.0 63.7 (the 1.15 to 1.4 V chord
60 % above the slope at 1.4 V). Worst slope error against the 21-point
curve (a not-a-knot spline through all 21 points), in the window, all
bands, typical:

| points | chord | not-a-knot spline | natural spline | shape-preserving cubic | quartic |
|---|---|---|---|---|---|
| 5, 0.25 V apart | 56 % | 20 % | 36 % | 19 % | 30 % |
| 6, 0.2 V apart | | 13 % | | 8 % | |
| 7: 0.4 0.45 0.65 0.9 1.15 1.35 1.4 | | 2.3 % | | 7.7 % | |
| 7 Chebyshev-Lobatto (exact) | | 3.1 % | | 6.7 % | 3.1 % |
| 8 Chebyshev-Lobatto | | 1.3 % | | 5.5 % | |

The rows at typical with code 15's DC current in every band (bw_min /
bw_max MHz): 21 points 1.569 / 3.837; five points, chord 2.265 / 3.719
(the model as it stood), not-a-knot 1.305 / 3.823, shape-preserving 1.811
/ 3.923; seven points (0.4 0.5 0.65 0.9 1.15 1.3 1.4) not-a-knot 1.538 /
3.849. No fit of the five points comes within 15 % of the slope near the
ends, where bw_min sits: the characteriser sweeps seven.

### The pump's gain

A cut-down cp_pulse deck (now benches/char_cp_gain.sp; typical, code 15,
8, 12, 4, presets 0.4 to 1.4 V, +-100 ps):

- Held errors on the filter alone (the output drifting): the probe's
  charge per cycle rose over ten cycles of +100 ps (code 15, 0.9 V) from
  9.8 to 13.3 fC, and was constant within 1 to 2 % from the second cycle
  once 0.33 pF times the output's change over the cycle was added back:
  part of what cp_pulse.sp reads as lost gain is the pump's own output
  capacitance charging as the output drifts. That capacitance stands
  beside C2 in the loop; the charge it takes is not lost.
- With a 2 kohm bleed from the output to the preset (the output back
  within each cycle) the second cycle of a held error is within 0.6 % (UP)
  and 1.4 % (DN) of the sixth; the first differs by 4 to 8 %. 5 ps against
  10 ps steps: 0.3 to 1.5 %.
- Gain as a share of the DC current (UP / DN), typical:

  | code | 0.4 V | 0.65 V | 0.9 V | 1.15 V | 1.4 V |
  |---|---|---|---|---|---|
  | 15 | 0.81 / 0.70 | 0.85 / 0.79 | 0.88 / 0.86 | 0.82 / 0.94 | 0.71 / 0.87 |
  | 12 | 0.81 / 0.70 | 0.86 / 0.79 | 0.90 / 0.87 | 0.86 / 0.98 | 0.75 / 0.92 |
  | 8 | 0.82 / 0.71 | 0.88 / 0.79 | 0.94 / 0.91 | 0.95 / 1.09 | 0.84 / 1.03 |
  | 4 | 0.82 / 0.70 | 0.91 / 0.79 | 1.03 / 0.96 | 1.16 / 1.37 | 1.06 / 1.32 |

  The idle pump's output capacitance (AC, 50 MHz) 0.20 to 0.27 pF.

### The agreement rows

Synthetic records made by the loop model itself (the records of
tests/test_loop_step.py: 320 uA, 60 MHz/V, the filter with 0.2 pF beside C2,
400 reference cycles, a standing -25 ps), read alike with the model at the
preset by benches/loop.py's step_figures:

| record's gain / model's | settle_err_pct | overshoot_err_pct | gain_est_ratio | bw_est_mhz (model 2.044) |
|---|---|---|---|---|
| 1.5 | 13.9 | 12.4 | 1.500 | 3.060 |
| 1 / 1.5 | 14.1 | 16.0 | 0.667 | 1.405 |
| 0.5 | 50.9 | 25.4 | 0.500 | 1.105 |
| 2.0 | 27.6 | 9.4 | 2.000 | 4.048 |

Read alike, the rows still pass a gain error of 1.5 either way (settling
and overshoot move slowly with the gain near the filter's optimum); the
gain fit shows it exactly on these records. So the loop bench prints
gain_est_ratio and bw_est_mhz beside model_bw_mhz.

A short transistor record (`LOOP_DEV_TSTOP_US=0.5 signoff sim
signoff/slorq.toml loop --corner typical`, on the tree of the time: the
committed pump, the PFD under change; band 6, code 15, vt0 0.7177 V; 61
reference cycles after the step; tests/cases/loop/step_short_typical.*),
read with benches/loop.py's step_figures against its preset's model
(the pump's gain there 331 uA of 381 DC, 0.89 / 0.84 UP / DN; 74.9 MHz/V):
gain_est_ratio 1.124 (the fit within 0.56 % of the step, rms),
bw_est_mhz 2.968 against model_bw_mhz 2.644. The record's own probe gave
pump_gain_ua 299.4 over all its cycles and 383.5 over those within 150 ps:
the pump's charge per cycle is not linear in the error (the PFD's note
pfd-reset-pulse.md has the same near zero), and the deck's +-100 ps
reading sits between. The record ends before the loop settles, so its
settling and overshoot readings (0.42 us, 8.7 %; the model's on the same
samples 0.42 us, 5.6 %) are not the rows'.

## Fix made

- benches/char_cp_gain.sp and model/characterise.py char_cp_gain: the
  pump's gain (charge per cycle against +-100 ps, the second cycle of each
  held error, the bleed in place) and its output capacitance, at codes 8
  and 15 and 0.4 / 0.65 / 0.9 / 1.15 / 1.4 V (model bench), or at the
  preset's code and vt0 (loop bench); params.json carries cp.gain beside
  the DC currents; model/bands.py's Icp is the gain (its share of the DC
  current interpolated in code and vtune), the output capacitance stands
  beside C2; the rows refuse parameters without it.
- The characteriser's sweep: seven points (OSC_VTUNE_V); the model's gain
  is the slope of the not-a-knot spline through them, evaluated over each
  in-window interval every 20 mV (model/bands.py).
- The real-number pump (rtl/model/cp_model.sv) takes the gain while one
  side alone is on, the DC currents while both are (model/rn_params.py).
- The loop bench reads the model's response on the record's own reference
  edges with meas/step.py's routine, and prints the record's loop gain
  against the model's (gain_est_ratio, bw_est_mhz beside model_bw_mhz).

## The rows after the fix

Model bench, `signoff sim signoff/slorq.toml model --corner X` (extracted
layout of the committed pump, schematic other blocks; pump-current table
code 15 in every band, before and after). Before: the committed tree.
After: this fix on the committed pump and PFD. After, PFD under change:
this fix on a tree whose PFD was being reworked at the same time (reset
pulse 387 / 532 / 287 ps against 219 / 291 / 173).

| corner | before: bw_min / bw_max MHz, pm_min deg, lock_time us | after | after, PFD under change |
|---|---|---|---|
| typical | 2.265 / 3.719, 57.10, 7.775 | 1.272 / 3.373, 54.43, 7.775 | 0.919 / 2.371, 49.38, 7.743 |
| slow | 1.595 / 3.833, 54.32, 6.265 | 0.638 / 3.477, 47.54, 6.421 | 0.485 / 2.619, 40.87, 7.015 |
| fast | 1.831 / 3.457, 54.14, 7.171 | 1.143 / 2.847, 45.38, 7.452 | 1.087 / 2.133, 44.34, 7.655 |

Where the worsts sit after (committed PFD): bw_min at band 10, 1.4 V
(38.3 MHz/V, 300 uA of 381 DC) at typical, band 5, 1.4 V (17.6 MHz/V, 248
of 324 uA) at slow, band 13, 0.4 V (32.6 MHz/V, 332 of 463 uA) at fast;
pm_min at the same low-gain points (the crossover falls towards the
filter's zero). The gain's share of the DC current over the measured
points (UP and DN, codes 8 and 15, 0.4 to 1.4 V): 0.70 to 1.10 / 0.67 to
1.13 / 0.67 to 0.91 (typical / slow / fast); code 15 at 0.9 V 0.87 / 0.90
/ 0.79 (gain_c15_ua 332.4 / 292.4 / 364.6 against 381.5 / 324.1 / 463.3
DC). With the PFD under change: 0.50 to 0.73 / 0.48 to 0.75 / 0.51 to 0.71.

Most of the fall is the slope, not the pump: with code 15's DC current
the 21-point sweep gives bw_min 1.569 MHz at typical and 0.754 at slow,
against the chord model's 2.265 and 1.595. At slow the oscillator's curve
folds near the top of the range (vco-kvco-flatness.md: 11 to 18 MHz/V at
1.4 V).

The pump-current table from these parameters (model/pump_table.py on the
typical parameters, each band over its whole sweep and its least loop gain
times 0.373, its greatest times 1.087, the corners' factors from the same
runs): code 15 in every band. No code reaches the aims (1.65 to 3.6 MHz,
55 deg at every corner): the bands' low-gain ends need two to three times
code 15's gain at slow.

Rows missed in the model after the fix: loop_bandwidth_low at every corner,
loop_phase_margin at slow and fast. Not changed here: the oscillator's
slope, the pump, the filter.
