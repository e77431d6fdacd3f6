# vco: varactor gate-to-well voltage above the 1.95 V rating at the ends of vtune

- Seen: the pump can drive vtune anywhere from 0 V to vdd (out of lock,
  e.g. with no reference), but the osc bench watched the varactors over
  0.2 to 1.6 V only (vdev_var_wide_v 1.76 / 1.66 / 1.91 V at typical /
  slow / fast, the whole run of 24430cb). Scratch sweeps of the bench's
  circuit (this block with the shared-diffusion areas of its core pairs, coil, divider load, bias
  block, vtune through the loop filter; bands 0, 7 and 15, vtune 0 to
  vdd, the bench's 10 to 16.2 ns window) at fast (ff, -40 C, 1.89 V):
  group b's gate to well 2.10 V at vtune 0 (band 0; 2.03 V gate to
  source-drain node), group a's 2.08 V at vtune = vdd (1.54 V gate to
  source-drain node). The kit's 1.8 V devices are rated 1.95 V (see
  benches/osc.sp's header for the source of that figure).
- Cause (arithmetic from those sweeps): each group's gate swings about its
  bias level v_b by a A, A the tank's single-ended amplitude (0.77 to 0.79
  V at fast) and a the coupling ratio Cc / (Cc + Cvar + Cshunt) in the
  state the varactor is in. Over vtune 0 to vdd the gate-to-well voltage
  reaches v_b + a_acc A at vtune = 0 (accumulation, the varactor at its
  largest) and vdd - v_b + a_dep A at vtune = vdd (depletion, the
  varactor at its smallest, a near 1). Group b: 1.48 + 0.81 x 0.77 =
  2.10 V; group a: 1.89 - 0.55 + 0.95 x 0.78 = 2.08 V. With 1.90 V as
  the target, the levels must lie within [vdd + a_dep A - 1.90, 1.90 -
  a_acc A] = [0.73, 1.28] V at fast, 0.55 V wide, against the groups'
  0.92 V apart that keep the tuning gain even over the corners
  (docs/failures/vco-kvco-flatness.md).
- Tried (scratch sweeps as above; slopes in MHz/V over the bench's 0.25 V
  segments from 0.4 to 1.4 V; "ratio" their max over min in that band):
  1. L1, levels alone moved inwards (string re-tapped: vbh 1.21, vba 0.71
     V at typical, vbl and vbz kept): fast band 0 gate to well 1.89 V at
     vtune 0, but the gain rose by a quarter and bent: fast band 7 77 104
     106 84 (ratio 1.38), slow band 0 113 115 88 54 (2.11). Dropped.
  2. M1, coupling MIMs 0.72 of their area (14.5 and 16.8 um) with the
     levels at 0.65 and 1.27 V: fast band 0 1.93 V, 77 106 111 90 (1.44).
     Dropped.
  3. R1, coupling reduced (MIMs 14.1 and 16.6 um), 8 and 11 units, levels
     0.68 and 1.31 V: fast band 0 83 118 135 112 (1.62), slow band 0 109
     125 106 75 (1.68). Dropped: with the levels pulled in, the curve's
     shift with the corner (lower in vtune at slow, higher at fast) leaves
     one end of the range without slope.
  4. A clamp on vtune (not simulated): it would have to hold vtune at or
     above about 0.2 V at fast against the pump's current and leak well
     under the 0.31 uA the oscillator draws from vtune at 0.4 V, 0.2 V
     away: more than three decades in 0.2 V, steeper than a MOS device's
     subthreshold slope (about 60 to 95 mV a decade from -40 to 85 C),
     before its threshold's spread over the corners.
- Fix (analog/vco.spice): keep the levels (0.54 and 1.42 V) and lower
  each group's coupling in the state where it is stressed, with more
  units for the same tuning range. Group b (stressed in accumulation):
  11 units on a 12.51 um MIM, a_acc about 0.55 (0.81 before). Group a
  (stressed in depletion): 16 units on an 11.98 um MIM with a 3.82 um
  MIM from its gate to vss, a_dep about 0.72 (0.95 before). XCfix 19.41
  um (19.6) puts the range back where it was. Scratch sweeps as above
  (C3, the committed netlist): fast gate to well 1.92 V (band 0, vtune
  0) and 1.89 V (band 0, vtune 1.89 V); slopes fast band 0 88 82 80 79
  (1.11), band 7 76 68 65 68 (1.17); slow band 0 77 76 82 71 (1.15);
  typical band 7 75 59 68 68 (1.27). Two steps on the way: C1 (15 and 13
  units on 11.6 and 13.6 um MIMs, the 3.7 um shunt, XCfix 19.6) gave the
  same voltages but slow band 7 60 63 83 71 (1.40) and the range about
  40 MHz below the earlier netlist's at fast; C2 (C1 with XCfix 19.34 um) typical band 7 72 60 78 81
  (1.33); C3 moved a unit's worth of range from group b to group a.
- The osc bench on this netlist (`signoff sim signoff/slorq.toml osc
  --corner X`, schematic; typical / slow / fast): the varactors' worst
  over vtune 0 V to vdd, bands 0 and 15 (vdev_var_wide_v), 1.81 / 1.70 /
  1.92 V (gate to well; gate to source-drain node 1.77 / 1.67 / 1.87 V);
  f_lo_ghz 3.695 / 3.520 / 3.869, f_hi_ghz 4.286 / 4.128 / 4.444,
  overlap_min_pct 45.2 / 38.8 / 49.3, kratio_max 1.29 / 1.17 / 1.24
  (1.18 / 1.17 / 1.32 before), KVCO 80 to 56 / 76 to 52 / 82 to 58 MHz/V
  (bands 0 to 15; 82 to 58 at typical before), monotonic. Worse than
  before: the DC current into vtune, 0.26 / 0.17 / 0.45 uA at most
  (i_vtune_max_ua; 0.10 / 0.07 / 0.31 uA before), most of it the
  start-up's charging still under way at 20 ns (a scratch run at fast,
  band 0, 0.4 V: -0.44 uA after 20 ns, -0.062 uA after 50 ns; the
  earlier groups -0.25 and -0.049 uA), and typical's gain ratio; the
  0.1 % start-up settling at fast, 28.6 ns (6.1 ns before), not
  explained yet; the rest of the figures: analog/vco.spice's header.
- What the loop sees (the model bench, `signoff sim signoff/slorq.toml
  model --corner typical`, with the committed pump-current table and
  presets, not regenerated): the oscillator's capacitance on vtune
  (c_load_pf) 0.609 pF against 0.391 pF in the whole run of 24430cb (the
  groups hold 54 units against 28), the tuning path's pole-zero pair
  (tune_fp_mhz, tune_fz_mhz) 39.8 / 53.9 MHz against 22.6 / 25.3;
  pm_min_deg 51.5 against 56.6 (the row's limit 50), bw_min_mhz 2.21
  against 2.31, bw_max_mhz 3.17 against 3.11, lock_time_us 7.55 against
  8.00. At slow (`--corner slow`): c_load_pf 0.581, tune_fp_mhz /
  tune_fz_mhz 32.7 / 42.7, pm_min_deg 50.9 against 55.9 in that run,
  bw_min_mhz 1.58 against 1.63, bw_max_mhz 2.98 against 2.93,
  lock_time_us 7.17; fast was not run. Every row met, the phase margin
  by 0.9 deg at slow. The table and presets are to be regenerated on this oscillator;
  whether the phase margin's loss comes from the larger c_load or from
  the gains at the lock points was not checked: left open.
