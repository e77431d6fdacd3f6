# vco: tuning gain uneven within a band, worst at slow and fast (attempt 4 in analog/vco.spice: the model rows met at every corner)

- Seen: the osc bench (benches/osc.sp, `signoff sim signoff/slorq.toml
  osc --corner X`, schematic) on analog/vco.spice as committed (two
  pfet_01v8 varactor groups with source, drain and bulk on vtune, gates
  biased at vbl 0.97 V and vbh 1.47 V; runs made before this work, not
  rerun) gives these slopes over the
  0.25 V segments from 0.4 to 1.4 V, in MHz/V:
  typical band 7: 57 80 89 61, slow band 1: 75 92 77 36, fast band 12:
  43 63 85 82; kratio_max (meas/osc.py, the segments inside 3.904 to
  4.096 GHz) 1.57 at typical, 2.53 at slow, 1.99 at fast. The other
  figures of those runs: f_lo_ghz 3.692 / 3.512 / 3.884, f_hi_ghz 4.292 /
  4.114 / 4.485, overlap_min_pct 48.5 / 41.3 / 51.4, vdev_max_v 1.80 /
  1.71 / 1.90 V, vamp_min_v 0.522 / 0.425 / 0.612 V, i_vco_ma 3.53 / 3.43 /
  3.62 (typical / slow / fast). The loop model's bandwidth rows need the
  loop gain, which is proportional to this slope, to vary little within a
  band.
- Cause (scratch sweeps of the osc bench's circuit, one band, nine vtune
  points 0.125 V apart, the corners' models; one varactor group's wells
  moved to a fixed 0.9 V source so that only the other group tunes):
  . Each group's slope has a plateau about 0.1 to 0.4 V below its gate
    level and falls to zero about 0.35 V above it: there the gate swings
    far enough below the well for the p+ source and drain on vtune to
    form an inversion layer, whose capacitance rises again. The group on
    vbl reaches zero slope at vtune 1.36 V at typical and turns negative
    above about 1.2 V at slow (-18 MHz/V at 1.34 V).
  . The whole curve moves with the corner: the zero of the vbl group lay
    at 1.36 V at typical and 1.21 V at slow (ss, 85 C, 1.71 V); at fast
    (ff, -40 C, 1.89 V) the slope was still 27 MHz/V at 1.34 V. Of the
    0.15 V at slow, about 0.09 V is the temperature (ss at 27 C and
    1.71 V: 1.30 V) and about 0.07 V the supply, since the bias levels
    are ratios of vdd (ss at 85 C and 1.8 V: 1.28 V); by difference the
    ss models alone move it little.
  . So the low gate level that the bottom of the range needs at fast
    folds the top at slow, and two groups cannot cover both.
- Tried (none is in analog/vco.spice, which is unchanged):
  1. The kit's accumulation varactor (sky130_fd_pr__cap_var_lvt, gate on
     the coupling MIM, n-well on vtune) in three groups of 4, 4 and 8
     units (W=5, L=0.5) a side: no inversion, so a low group is
     possible. Scratch sweeps with the levels at 0.5, 0.97 and 1.75 V gave
     slope ratios of 1.30, 1.29 and 1.20 at typical, slow and fast. On the
     osc bench, with the levels from the string at 0.49, 0.96 and 1.71 V:
     1.26 at typical and 1.37 at slow, but vamp_min_v 0.373 V at slow
     (under the 0.4 V the divider wants; the varactor's series resistance
     is the likely load on the tank, not checked), and at fast the kit's behavioural charge expression
     overflowed ("out of range for cosh") and the transient aborted at 4
     of the 80 sweep points, so the run gave no figure: dropped.
  2. pfet_01v8 varactors in accumulation only: bulk (n-well) on vtune,
     source and drain on a low level of the bias string, so no inversion
     layer can form within the swing. Three groups: 4 units on vbl
     (0.97 V), 6 on vbh (1.47 V) and 4 on a new tap vbk (0.5 V, Ru2
     split into 8.0 and 5.9 um). With source and drain on vbz (0.14 V):
     kratio_max 1.17 / 1.35 / 1.25, but vdev_var_v 2.03 V at fast (the vbh
     gates against their source and drain), and at typical and slow the
     start-up run did not settle (as in 3).
  3. As 2 with source and drain on vbk, and the string's enable moved to
     a PMOS at its top (W=30, an inverter of en), because with the
     switch at the foot every level rises to vdd while en is low and the
     source-drain junctions to the well would conduct into vtune. Osc
     bench at typical / slow / fast (a development copy of the bench
     that also watches the new gates and the gate-to-source voltages):
     kratio_max 1.16 / 1.38 / 1.23; worst bands' slopes typical band 8
     77 85 89 77, slow band 1 92 97 89 70, fast band 10 73 82 91 90;
     mean slope 79 to 87 MHz/V in the bands that hold 4.0 GHz (63 to
     105 MHz/V over all bands and corners; 57 to 86 before); monotonic; f_lo_ghz 3.686 / 3.509 /
     3.875, f_hi_ghz 4.302 / 4.127 / 4.493, overlap_min_pct 55.8 / 49.8 /
     59.4, vdev_max_v 1.80 / 1.71 / 1.90 V (varactors 1.61 / 1.60 /
     1.69 V), vamp_min_v 0.514 / 0.419 / 0.600 V, i_vco_ma 3.54 / 3.43 /
     3.62, band 7 to 8 settling to 0.01 % 45.7 / 50.3 / 36.5 ns (46.2 /
     50.8 / 36.5 before). But at every corner the start-up run (en
     rising) did not settle to 0.01 % within 15 ns of its 60 ns end, so
     the bench printed an ERROR and no tuning row was measured. A scratch
     start-up transient at typical showed why: the levels now start from
     0 V, and the vbh gates reached 0.88 V at 10 ns and 1.44 V at 50 ns
     (1.47 V settled); the committed netlist's were at 1.47 V by 15 ns.
  4. As 3 with the enable switch back at the string's foot (scratch
     start-up transient only, not run on the bench): the gates settle as
     before, but the frequency still drifted 0.5 MHz from 40 to 50 ns at
     typical (0.14 MHz for the committed netlist), because vtune's
     recovery through the filter is slower (0.894 V at 40 ns against
     0.898 V): the source-drain junctions add capacitance and charge on
     vtune.
- Open: the accumulation-only pfet varactor of attempts 2 to 4 meets
  the flatness aim at all three corners, with every tuning and voltage
  figure kept. What is left is the start-up: the source-drain junctions'
  charge on vtune at enable, and the en-low state of their level. Next
  steps: hold the varactors' source and drain at a level of their own
  that is low while en is low and whose junction capacitance to the well
  is kept small (fewer, wider fingers); then the loop filter's varactor
  load (analog/lf.spice counts 0.30 to 0.35 pF) is to be measured again,
  since the junctions add to it. The candidate of attempt 3 is not part
  of the product.

## Attempt 3 of the bandwidth rows

- Tried (scratch netlists run on a copy of the oscillator bench that also
  watched the new gates; start-up runs alone first, about 20 s each):
  1. Attempt 3 of the list above rebuilt with the source and drain of the
     two low groups on vss instead of vbk, so that en changes nothing on
     them and their junctions to the well are reverse biased in every
     state: group c (4 units) on vbk, group a (4) on vbl, both in
     accumulation only; group b (6) on vbh with source, drain and bulk on
     vtune as before (on a low level its gates would exceed 1.95 V at
     fast, item 2 above); string Ru2 split into 8.0 and 5.9 um for vbk;
     enable switch at the foot; Cc 18 x 18 um. Start-up run at typical:
     no 0.01 % settling within 15 ns of the end (0.67 MHz from the final
     frequency at 40 ns). The means over 2 ns of the start-up run showed
     two slow parts: vtune 37 mV low at 20 ns (the previous netlist:
     20 mV), recovering with about 10 ns through the filter's R3, and the
     string's levels high (vbl 24 mV at 20 ns; their cause was not
     separated from the gates').
     At en the tank's mean falls from vdd - 0.03 V to about 1.03 V and
     pulls the gates down through Cc by about 0.6 V, while each level
     falls from vdd to its value: group c's gates must still fall about
     0.7 V through Rb (estimate), and through the varactors that kicks
     vtune down.
  2. As 1 with the enable switch at the string's top (a PMOS, levels from
     0 V at en) or between vbh and vbl: worse (vbl 0.73 V at 20 ns, 0.93 V
     at 58 ns), since the tank's fall then pushes the gates away from
     their rising levels.
  3. As 1 with the low groups' devices at L = 1, W = 2.5 (half the
     junction on vtune): no change to speak of. A trial of twice the
     string current and one of half Rb, written as mult=2 on the kit's
     res_high_po, are void: that model uses mult only in its mismatch
     term, not as devices in parallel (the figures did not move).
  4. As 1 with 3 + 7 units: no better (0.54 MHz off at 40 ns).
  5. As 1 with Ru0 4.3 um (vbh 1.51 V: group b's gates, pulled down by
     the tank more than their level falls, rise back through Rb):
     start-up settled to 0.01 % in 42.6 ns at typical and 40.0 ns at fast,
     not within 15 ns of the end at slow.
  6. As 5 with Cc 14 x 14 um on every group (less of the tank's step and
     a smaller gate node): start-up settled in 38.3 / 40.3 / 35.1 ns
     (typical / slow / fast); this is the netlist now in
     analog/vco.spice.
- Figures of 6 (copy of the oscillator bench with the extra voltage
  probes, `signoff sim` at each corner; typical / slow / fast):
  kratio_max 1.17 / 1.30 / 1.30 (previous netlist 1.57 / 2.53 / 1.99),
  monotonic 1; f_lo_ghz 3.693 / 3.514 / 3.884, f_hi_ghz 4.301 / 4.126 /
  4.493, overlap_min_pct 50.6 / 44.9 / 53.6; vamp_min_v 0.516 / 0.419 /
  0.605; vdev_max_v 1.805 / 1.715 / 1.896 (the bank), varactors 1.64 /
  1.56 / 1.72 V (with group c's gates, the low groups' gates against
  vss and vtune against vss); i_vco_ma 3.54 / 3.44 / 3.63; settling to
  0.01 %: en 38.3 / 40.3 / 35.1 ns, band 7 to 8 40.6 / 43.3 / 33.0 ns,
  band 7 to 3 40.6 / 42.7 / 34.0 ns; no ERROR line. Worst bands' slopes
  over the four 0.25 V segments, MHz/V: typical band 5 73 78 86 78, slow
  band 1 79 87 84 67, fast band 11 62 71 74 81. The slow corner's
  residue is the top segment, where group b's own inversion likely
  begins; the fast corner's the bottom one (a reading of the slopes,
  not checked separately).
- The oscillator bench itself on analog/vco.spice as now (`signoff sim
  signoff/slorq.toml osc --corner X`, typical / slow / fast) gave the same
  tuning table, point for point, and the same figures but vdev_var_v,
  which watches fewer nodes: 1.61 / 1.52 / 1.71 V; rows osc_low_end,
  osc_high_end and osc_band_overlap met at every corner; no ERROR line.
  Run time 7.2 to 8.2 min wall clock a corner (two runs side by side at
  typical and slow, machine shared; the copy with the extra probes 8.7 to
  10.4 min).
- Model bench on analog/vco.spice as now (6), with today's pump table
  (`signoff sim signoff/slorq.toml model --corner X`; typical / slow /
  fast): bw_min_mhz 2.34 / 2.28 / 1.84 (before 1.93 / 1.32 / 1.44),
  bw_max_mhz 2.90 / 3.75 / 2.46 (before 3.12 / 4.05 / 2.96), pm_min_deg
  57.3 / 53.5 / 53.5, lock_time_us 7.25 / 7.23 / 7.84, band_125 7 / 2 /
  13, icp_125 13 / 12 / 14; every model row met at every corner, 7.3 to
  8.1 minutes a corner. model/pump_table.py on the typical run's
  parameters (not written to the register map) would give codes 10 11 11
  11 12 12 12 12 12 12 13 13 13 14 14 14 (today's: 12 12 12 15 12 12 13
  13 13 13 15 14 14 14 15 15); not run through the model with it.
- Why it works: the low groups' curves no longer fold (no inversion with
  source and drain on vss), so three steps 0.5 V apart add to a nearly
  even slope from 0.4 to 1.4 V at every corner; the start-up costs that
  the new group brought (its gates fall 1.3 V at en against the tank's
  0.6 V of pull) are bought back by a smaller Cc (less of the tank's
  step on the gates and a faster gate node) and a higher vbh (group b's
  gates then rise back at en while those of groups a and c fall, so
  their kicks on vtune partly cancel).
- Left: benches/osc.sp's vdev_var_v watches only ga1, ga2, gb1, gb2
  against vtune, not gc1, gc2 nor the low groups' gates against vss; the
  characteriser's tuning-path fit (model/characterise.py,
  varactor_gates) takes only pfets with drain, source and bulk on vtune,
  so it now sees group b alone; the noise bench's gate mean
  (benches/noise_osc_op.sp) reads ga and gb only. Not run: the loop
  bench, the noise bench, and the vtune-to-gate AC analysis of the
  header.

### Attempt 3 in the loop: a DC current into vtune (not in)

- Run: the loop bench (`signoff sim signoff/slorq.toml loop --corner X`,
  schematic) with attempt 3's netlist and the pump table regenerated from
  its typical parameters (codes 10 11 11 11 12 12 12 12 12 12 13 13 13 14
  14 14; with it the model's bandwidth over every band was 2.21 to 2.74 /
  2.16 to 2.96 / 1.84 to 2.46 MHz and the margin 57.3 / 56.5 / 53.5 deg at
  typical / slow / fast, evaluated with model/bands.py on the model
  bench's parameters).
- Seen: the first runs (pump disabled, vtune held only by the filter)
  never came within 50 ppm of 4.0 GHz: -768, -1627, +543, -451 ppm at
  typical and +2153, -861, -75, +1273 ppm at slow. In each, vtune fell
  from vt0 (1.058 V at typical) to a mean of 0.73 V over the run's 10 to
  28 ns, and the oscillator with it (3994 to 3965 MHz in 16-cycle
  windows): the current into the oscillator's tuning input (the record's
  ivco) was 11 to 26 uA, against -0.2 to 2.3 uA with the netlist in
  place (same bench, same corner).
- Cause (inferred, not isolated in a run of its own): groups a and c hold
  source and drain on vss with the n-well on vtune, so each varactor has
  about 1 V across its drain-to-well junction while its gate swings up to
  about 1.6 V (group a: vbl plus the tank's swing through Cc); the kit's
  pfet model then draws gate-induced drain leakage from the well into the
  drain, a DC current out of vtune. The oscillator bench drives vtune from
  a source through 100 ohm and the filter's R3, so there it would show
  only as vtune sitting below the source by that current times about 9.4
  kohm (about 0.19 V at 20 uA, arithmetic; the bench's vtune axis is the
  source's), not as an error.
- In the loop the pump would have to supply it in lock: 20 uA against
  about 300 uA of pump current is about 0.5 ns of static phase error
  (the row's limit is 100 ps). So attempt 3 is not in: analog/vco.spice is
  the previous netlist, the pump table and the typical parameters are
  unchanged, and the bandwidth rows stay missed after three attempts.
- Next, if the rows are taken up again: keep the accumulation groups'
  drain-to-well voltage small (source and drain on a level near vtune's
  range, or their own level from the string, with the start-up settling
  that attempts 2 to 4 above ran into), and make the oscillator bench
  print the tuning input's DC current, so that the bench sees this.

## Attempt 4 of the bandwidth rows: source and drain on their own node, tied to vtune by a resistor

- Bench: benches/osc.sp now prints the DC current into the oscillator's
  tuning input (i_vtune_max_ua: the mean of the current through a 0 V
  source in the vtune pin over 40 whole cycles after 20 ns, bands 0 and 15,
  the tuning source at 0.2, 0.4, 0.9, 1.4 and 1.6 V, en high;
  i_vtune_off_max_ua: operating points with en low at 0.2, 0.9 and 1.6 V;
  vdev_var_wide_v: the varactors' largest voltage over those runs). On the
  previous netlist (two groups with source, drain and bulk on vtune, as
  committed before this attempt; `signoff sim signoff/slorq.toml osc
  --corner X`, typical / slow / fast): i_vtune_max_ua 0.12 / 0.05 / 0.28,
  i_vtune_off_max_ua at most 2.4e-9, vdev_var_wide_v 1.85 / 1.70 / 2.00 V
  (fast: band 0 at vtune 0.2 V, above the kit's 1.95 V), kratio_max 1.56 /
  2.36 / 1.84, vamp_min_v 0.530 / 0.373 / 0.692 V (slow under the 0.4 V
  the divider wants), i_vco_ma 3.60 / 3.04 / 4.33 (the bench now feeds the
  oscillator from the bias block, 101.6 / 86.6 / 122.9 uA; the 3.53 / 3.43
  / 3.62 mA at the top of this note were with ideal bias currents), f_lo /
  f_hi 3.691 / 4.289, 3.512 / 4.130, 3.862 / 4.445 GHz, rows osc_low_end,
  osc_high_end, osc_band_overlap met, no ERROR line.
- Tried: each varactor (pfet_01v8) keeps its n-well on vtune, and its
  source and drain are one node of their own tied to vtune by Rs = 20 um
  of res_high_po_0p35 (20.9 kohm at typical). At DC that node sits at
  vtune, so the junctions to the well have no bias (attempt 3's current
  came from about 1 V across them); at 4 GHz Rs is about 11 times the
  node's reactance (21 fF for six units, AC analysis of the devices
  alone), so an inversion layer can draw its holes only from that small
  capacitance and the group's capacitance no longer rises again when the
  swing takes the gate below the well. Two groups a side: a, 6 units of
  W=2.5, L=1 on vba (0.54 V, a new tap), Cc 17.1 x 17.1 um; b, 8 units on
  vbh (1.42 V), Cc 19.8 x 19.8 um. The string's enable switch Mben
  (W=200) sits between vbl and vba, so with en low vbh and vbl rest at
  vdd and vba and vbz at vss. With it: bank switches twice as wide
  (W = 12 x 2^k), Rpu halved (40 / 2^k um) and the pull NMOS doubled,
  Cg 10 / 10 / 7 / 5 um, tail 33 units (35 before), XCfix 19.6 um. The
  candidate came from scratch sweeps on a development copy of the bench
  (the start-up and band settling alone, and bands 0 to 2 at three vtune
  points; those runs were not complete and are not the figures here).
- Seen (the oscillator bench on that netlist, `signoff sim
  signoff/slorq.toml osc --corner X`, typical / slow / fast, about 9 min
  a corner with three side by side): kratio_max 1.18 / 1.17 / 1.32,
  monotonic 1; worst bands' slopes over the four 0.25 V segments, MHz/V:
  typical band 5 65 75 77 72, slow band 3 67 74 78 67, fast band 9 58 69
  77 70; KVCO (mean over 0.4 to 1.4 V) 82 to 58 / 77 to 53 / 85 to 60
  MHz/V from band 0 to band 15; f_lo_ghz 3.692 / 3.516 / 3.866, f_hi_ghz
  4.284 / 4.125 / 4.444, overlap_min_pct 46.3 / 40.0 / 50.9, rows
  osc_low_end, osc_high_end and osc_band_overlap met; i_vtune_max_ua
  0.10 / 0.07 / 0.31, i_vtune_off_max_ua at most 2e-9; vdev_max_v 1.81 /
  1.72 / 1.91 V (the bank), vdev_var_v 1.56 / 1.46 / 1.70 V (gate to
  vtune, gate to the source-drain node and that node to vtune),
  vdev_var_wide_v 1.76 / 1.66 / 1.91 V; vamp_min_v 0.547 / 0.413 /
  0.691 V; i_vco_ma 3.41 / 2.90 / 4.11; settling to 0.1 % after en 7.7 /
  8.1 / 6.1 ns (previous netlist 32.0 / 24.2 / 32.5), to 0.01 % 117 / 100
  / 114 ns (114 / 103 / 118), band 7 to 8 39.3 / 44.8 / 32.0 ns, band 7
  to 3 40.5 / 42.8 / 33.0 ns; no ERROR line.
- Model bench on it, schematic pump (`signoff sim signoff/slorq.toml model
  --corner X --schematic`, the other blocks as committed with the PFD of
  the 299 ps reset pulse; typical / slow / fast): bw_min_mhz 2.83 / 2.12 /
  2.54, bw_max_mhz 3.81 / 3.85 / 3.76, pm_min_deg 55.8 / 53.0 / 55.7,
  lock_time 8.0 / 6.77 / 7.16 us; rows loop_bandwidth_low,
  loop_bandwidth_high, loop_phase_margin and lock_time met at every
  corner, 5 min a corner, one corner at a time. The same bench at slow on
  the previous netlist with the same PFD and pump (a run made beside this
  work): bw_min 0.77, bw_max 4.46 MHz, both missed. A first run at fast,
  with the PFD edit before it was committed, stopped in the lock
  detector's characterisation (char_retime: "q does not read 0 at e = 0
  and 1 at +-1500 ps"), a deck without the oscillator; with the
  committed PFD and retiming deck it ran (the figures above). bw_max is
  above the 3.6 MHz aim at every corner. The pump table in these runs
  comes from model/params_typical.json (the log: model/pump_table.py on
  that file), which holds the previous oscillator's typical tuning table
  (c_load 0.365 pF); it was not regenerated for this netlist.
  The characteriser's load on vtune (c_load_pf, varactors at rest plus
  the 30 fF wire) is 0.391 / 0.370 / 0.407 pF at typical / slow / fast;
  analog/lf.spice counts 0.30 pF at design (about 0.35 pF by area). The
  tuning path's pole-zero pair (char_vtune, now the gates' mean weighted
  by their gate area): 25.3 / 22.6 MHz at typical, 20.2 / 18.4 MHz at slow
  and 32.8 / 28.8 MHz at fast.
- Kept: this netlist is analog/vco.spice. The parts that read the
  varactors: model/characterise.py's varactor fit already found all four
  gates (its drain and source test takes any one net) and now weights
  each by its gate area; benches/noise_osc_op.sp's gate mean is weighted
  6 : 8 by the groups' unit counts. The noise bench with it (`signoff
  sim signoff/slorq.toml noise --corner slow --schematic`, its row's
  corner): rj_ps 0.50 (row random_jitter met, at most 1.5), rj_vco_ps
  0.13, pn_1mhz_dbc_hz -112.4, vco_free_pn_1mhz_dbc_hz -111.2. Not run:
  the loop bench, the pump table (model/pump_table.py) on the new gains,
  and a long-run settling check of the sweep's window with this netlist.
