# vco: tuning gain uneven within a band, worst at slow and fast (open)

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
