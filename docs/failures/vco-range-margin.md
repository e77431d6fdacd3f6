# vco: the drawn oscillator short of its range once extracted

- Seen: with the oscillator drawn (layout/vco.tcl) and its extraction
  simulated (`signoff sim signoff/vco.toml osc --corner fast`, the range
  bench model/osc_range.py), fast gave f_lo 3.634 to 3.641 GHz and f_hi
  4.071 to 4.087 GHz over its four combinations of -40 / 85 C and 1.71 /
  1.89 V: osc.range_margin_pct -0.23 to -0.62 % (the high end), vamp_min
  0.525 to 0.662 V. On the schematic fast had been 3.869 to 4.444 GHz. At
  slow every combination had a sweep point with no frequency (band 15 at
  0.4 or 1.4 V; bands 13 to 15 started after 10 to 15 ns at -40 C and
  1.71 V, vamp_min 0.095 V there, 0.387 V at 85 C and 1.71 V), and slow's
  top end was 3.824 GHz at -40 C, 1.71 V, far under 4.096.
- Cause: the drawing's wiring. The extraction put 310 fF on tp besides
  its devices (94.5 fF to tn, 61.0 to vdd, 38.0 to vss, 16.3 to tail, 63
  to the bank's bottom plates, 33 to the varactor gates) where the
  schematic had carried 17.5 fF a node: the bands moved down by 230 to
  370 MHz, and with more fixed capacitance Cmax / Cmin fell from 1.32
  (schematic, fast) to 1.26 (extracted, fast) while the range between
  the process corners needs about 1.38 at fast and 1.44 at slow for 2 %
  at both ends.

## The capacitance across the tank (tp-tn 94.5 fF)

Found by cropping the flattened layout to one region at a time (Magic,
the same extraction settings, labels on the region's own tp and tn
metal) and extracting the piece: XCfix's region 34.1 fF, the PMOS pair's
row 43.2 fF, the NMOS pair's row 16.4 fF, the bank and the busses none
(tp and tn lie in separate MIM columns there; the channel and the
varactor side columns carry neither).

- XCfix: the kit's generator covers the whole top plate with its contact
  (via3 and metal4, tp), and Magic counts that metal4 against the metal3
  bottom plate (tn) under the MIM as wiring (its metal4-over-metal3
  overlap, 84 aF/um2, on 363 um2 of a 19.41 um plate: about 30 fF),
  besides the MIM device itself. The capm top plate lies between them at
  tp's potential, so the count is the extractor's; it cost the range all
  the same. Fix: the generator's own contact coverage, ccov +30 (a strip
  over the west 30 % of the plate, where the metal4 bar from tp's bus
  arrives): XCfix's region now 8.7 fF (15.7 um plate).
- Core rows: three parts. Where a unit of Mx1 (gate tn) meets a unit of
  Mx2 (gate tp) across a shared source, their gates face each other;
  units alternating one by one made 31 such meetings in the PMOS row and
  11 in the NMOS row. The gate lines' metal2 pairs (tn and tp above the
  row, tp and tn below) ran 0.3 um apart over the whole row. The rest:
  each finger's gate faces its own drain strip (Mx1's gate is tn, its
  drain tp). Fix: units in pairs of a kind (A A B B ..; turned by 180
  degrees the row is still itself with tp and tn exchanged), which halves
  the meetings, and the line pairs 0.8 um apart (the rings 0.5 um further
  out): PMOS row 38.9 fF, NMOS row 14.7 fF.
- Now: tp-tn 62.4 fF (was 94.5), tp's whole wiring 302 fF (was 310).
  What is left in the rows, 53.6 fF, is about 0.12 fF for each um of
  gate width in both rows alike: the fringe between each finger's gate
  and its own drain's contacts, which a cross-coupled pair keeps unless
  it is made narrower.
- Not changed: Magic counts each bank unit's metal4 over its bottom plate
  the same way (tp-ca3 40.9 fF for bit 3's 8 units a side). That lies in
  parallel with the unit, in the switched part, not across the tank.

## Attempt 1: a wider bank ratio, more varactor, a smaller XCfix

Sizes (schematic and drawing): bank units 5.12 x 6.66 um (1.30 times the
5.12 x 5.12 area) for every bit, switches 1.30 times as wide (W = 15.6 x
2^k, fingers of 7.8 um, for the same Ron x C), varactors W = 3 um (1.2
times 2.5) with Cca 13.1 x 13.1, Ccb 13.1 x 14.3 and Cs 4.18 x 4.18 um
(each 1.2 times, so the coupling ratios that hold the oxide voltages
stay), XCfix 15.5 x 15.5 um with the narrow contact above, tail 33
units, the core rows and XCfix drawn as above. Extracted (signoff sim
signoff/vco.toml osc, fast and slow only; typical not run):

| corner | temp | vdd | f_lo GHz | f_hi GHz | margin % (end) | overlap_min % | vamp_min V |
|---|---|---|---|---|---|---|---|
| fast | -40 | 1.71 | 3.803 | 4.511 | 2.58 (low) | 40.2 | 0.659 |
| fast | -40 | 1.89 | 3.794 | 4.490 | 2.81 (low) | 36.5 | 0.684 |
| fast | 85 | 1.71 | 3.810 | 4.508 | 2.42 (low) | 38.2 | 0.537 |
| fast | 85 | 1.89 | 3.802 | 4.493 | 2.62 (low) | 35.1 | 0.555 |
| slow | -40 | 1.71 | 3.492 | 4.274 | 4.34 (high) | 28.7 | 0.487 |
| slow | -40 | 1.89 | 3.490 | 4.259 | 3.99 (high) | 26.9 | 0.522 |
| slow | 85 | 1.71 | 3.494 | 4.271 | 4.27 (high) | 27.3 | 0.395 |
| slow | 85 | 1.89 | 3.490 | 4.258 | 3.96 (high) | 24.4 | 0.421 |

Every band started at every combination (slow at -40 C, 1.71 V with its
window at 21.5 ns). Two misses: the overlap at slow, 24.4 % at 85 C and
1.89 V, always at the pair 7 / 8, and the amplitude, 0.395 V at slow, 85
C, 1.71 V (band 15 at 0.4 V), under the 0.4 V at which the divider's input
was verified. The bands' steps (a least-squares fit of 1 / f^2 over the
16 codes on the code's bits, each tuning end) gave bit weights 1 : 2.06
: 4.25 : 8.65 at every combination: the small bits are light, as their
pull devices (Mpd, Rpu, Mpu) and lines are a larger share of their
bottom plates' capacitance, so the step from code 7 to 8 was 54.5 MHz
against about 43 MHz for its neighbours. The amplitude falls from 0.61 V
in band 0 to 0.395 V in band 15 at that combination, nearly as f^2 (the
coil's series-loss model), so the lower bottom band costs amplitude.

## Attempt 2: bits trimmed, tail 36 units

Sizes: bank units 5.12 x 7.2 (bit 0), 6.99 (bit 1), 6.78 (bit 2), 6.66 um
(bit 3) long, from the fitted weights; tail and its enable switch 36
units (3.6 mA at 100 uA into iref, 1.09 times 33; drawn in 18 um fingers,
40 of each, so that the tail row keeps clear of the supply columns);
XCfix 15.7 x 15.7 um, to share the margin between fast's low end and
slow's high end. Extracted, all 12 combinations (`signoff sim
signoff/vco.toml osc --corner typical|slow|fast`):

| corner | temp | vdd | f_lo GHz | f_hi GHz | margin % (end) | overlap_min % (pair) | vamp_min V | vdev_max V |
|---|---|---|---|---|---|---|---|---|
| typical | -40 | 1.71 | 3.620 | 4.356 | 6.34 (high) | 45.6 (12) | 0.610 | 1.725 |
| typical | -40 | 1.89 | 3.613 | 4.337 | 5.88 (high) | 43.3 (12) | 0.635 | 1.905 |
| typical | 85 | 1.71 | 3.623 | 4.352 | 6.26 (high) | 44.4 (12) | 0.501 | 1.715 |
| typical | 85 | 1.89 | 3.616 | 4.338 | 5.92 (high) | 42.0 (12) | 0.522 | 1.896 |
| slow | -40 | 1.71 | 3.465 | 4.236 | 3.41 (high) | 38.8 (12) | 0.524 | 1.723 |
| slow | -40 | 1.89 | 3.462 | 4.221 | 3.04 (high) | 37.6 (12) | 0.557 | 1.903 |
| slow | 85 | 1.71 | 3.467 | 4.234 | 3.36 (high) | 38.0 (12) | 0.426 | 1.715 |
| slow | 85 | 1.89 | 3.462 | 4.221 | 3.05 (high) | 35.8 (12) | 0.451 | 1.896 |
| fast | -40 | 1.71 | 3.769 | 4.473 | 3.45 (low) | 50.3 (0) | 0.684 | 1.726 |
| fast | -40 | 1.89 | 3.760 | 4.449 | 3.69 (low) | 47.6 (8) | 0.712 | 1.906 |
| fast | 85 | 1.71 | 3.776 | 4.469 | 3.27 (low) | 49.5 (12) | 0.563 | 1.715 |
| fast | 85 | 1.89 | 3.768 | 4.454 | 3.48 (low) | 47.0 (12) | 0.582 | 1.895 |

- osc.range_margin_pct 3.04 % or more at every combination (the stretch
  row's 2 % met), every band starting (the latest, band 15 at 0.4 V at
  slow, -40 C, 1.71 V, 14.5 ns after the start, in the rerun with its
  window at 21.5 ns), adjacent bands overlapping by 35.8 % or more, bit
  weights 1 : 1.99 : 3.97 : 7.90 (slow).
- The smallest amplitude, 0.426 V at slow, 85 C, 1.71 V (band 15 at 0.4
  V), is 6.5 % above the 0.4 V at which the divider's input was verified.
  A development deck of the divider chain alone (benches/div.sp's divider
  and loads at ss, 85 C, 1.71 V, a differential sine at 3.4 to 4.4 GHz)
  divides at 0.426 V at every frequency and down to 0.04 V at 3.4 GHz
  (DATASHEET.md, the oscillator section).
- Device voltages over the sweep (vdev_max_v) 1.906 V at most (the bank,
  fast, -40 C, 1.89 V), within 1.95 V (the range in which the kit's SPICE
  models are valid, not a reliability limit). Over the pump's whole
  output range (vtune 0 V to vdd, bands 0 and 15: slorq.toml's osc deck,
  benches/osc.sp, at each corner's own supply and temperature, run with
  the extracted cell in place of the schematic one) the varactors reach
  1.83 / 1.73 / 1.94 V at typical / slow / fast; on the schematic alone
  (`signoff sim signoff/slorq.toml osc`, whose band 0 sits at 4.91 GHz at
  fast, with that frequency's larger amplitude) 1.85 / 1.75 / 1.98 V:
  fast's schematic figure is over 1.95 V, the drawn cell's is 10 mV
  under it.
- The same runs: the tank's kick-back on vtune (vt_ripple_mv) 79 / 62 /
  104 mV drawn, 161 / 122 / 192 mV on the schematic (`signoff sim
  signoff/slorq.toml osc --corner X --schematic`; the schematic of
  before: 88 / 63 / 120 mV); the DC current into vtune 0.49 / 0.30 / 0.74
  uA at most drawn (0.26 / 0.17 / 0.45 before).
- The cost: tuning gain, mean over 0.4 to 1.4 V, 57 to 104 MHz/V over
  the 12 combinations (was 52 to 82 on the schematic), 70 to 85 MHz/V at
  4.0 GHz (was 57 to 71), and more varactor on vtune; the oscillator's
  current 3.71 / 3.16 / 4.42 mA drawn (3.41 / 2.90 / 4.10 before on the
  schematic). Neither the loop (filter, presets, pump table) nor the
  loop's power was run on these sizes.
- Status: met on the extraction at all 12 combinations.

The same sizes on the schematic (`signoff sim signoff/vco.toml osc
--corner typical|slow|fast --schematic`; the schematic carries no wiring
since the extraction replaced its estimates), against the extraction:

| corner | temp | vdd | f_lo GHz sch / ext | f_hi GHz sch / ext | margin % sch / ext |
|---|---|---|---|---|---|
| typical | -40 | 1.71 | 3.834 / 3.620 | 4.794 / 4.356 | 1.79 / 6.34 |
| typical | -40 | 1.89 | 3.825 / 3.613 | 4.765 / 4.337 | 2.02 / 5.88 |
| typical | 85 | 1.71 | 3.837 / 3.623 | 4.784 / 4.352 | 1.71 / 6.26 |
| typical | 85 | 1.89 | 3.828 / 3.616 | 4.765 / 4.338 | 1.94 / 5.92 |
| slow | -40 | 1.71 | 3.656 / 3.465 | 4.640 / 4.236 | 6.35 / 3.41 |
| slow | -40 | 1.89 | 3.651 / 3.462 | 4.617 / 4.221 | 6.49 / 3.04 |
| slow | 85 | 1.71 | 3.659 / 3.467 | 4.634 / 4.234 | 6.28 / 3.36 |
| slow | 85 | 1.89 | 3.652 / 3.462 | 4.617 / 4.221 | 6.44 / 3.05 |
| fast | -40 | 1.71 | 4.009 / 3.769 | 4.948 / 4.473 | -2.69 / 3.45 |
| fast | -40 | 1.89 | 3.997 / 3.760 | 4.910 / 4.449 | -2.38 / 3.69 |
| fast | 85 | 1.71 | 4.016 / 3.776 | 4.934 / 4.469 | -2.88 / 3.27 |
| fast | 85 | 1.89 | 4.006 / 3.768 | 4.911 / 4.454 | -2.62 / 3.48 |

The wiring lowers the bands by 5 to 6 % at the low end and 8.6 to 10 %
at the high end (8.6 to 8.7 % at slow). The schematic alone misses the range at fast (its low end)
and the stretch row at typical: the sizes are set on the extraction, the
drawn cell being what is built.
