# Loop model: the bandwidth row missed in most bands at pump code 8

- Seen: the model bench (model/characterise.py model, typical, schematic
  blocks), run with the register table's placeholder reset values (code 8,
  201 uA, in every band), printed bw_min_mhz = 1.157 (band 9 at vtune
  0.65 V, KVCO 50.5 MHz/V) and bw_max_mhz = 1.980 (band 5 at 0.9 V, 93.0
  MHz/V), pm_min_deg = 52.9: the row loop_bandwidth_low (at least 1.5 MHz)
  missed. That run used the oscillator with the redesigned varactor bias
  as it stood in development (not yet the block's final netlist), whose
  tuning pole-zero pair the model includes (fz 26.1 MHz, fp 23.3 MHz).
- Cause: the filter (analog/lf.spice) was designed for 200 uA at a planning
  KVCO of 120 MHz/V; the oscillator's measured local slope inside 3.904 to
  4.096 GHz is 50 to 96 MHz/V, so code 8 puts the loop near and below the
  bottom of the 1.5 to 4 MHz window.
- Fix: the pump-current table (regmap/pump_table.json, written by
  model/pump_table.py from the typical parameters) gives each band the code
  that centres its bandwidths on 2.45 MHz. From that development run's
  parameters it chose codes 12 to 15 (300 to 375 uA): every band then lies
  between 1.77 and 3.29 MHz with at least 57.3 deg at typical (model). The
  bands that need the most current (the lowest ones, 12 to 15) sit at the
  top code, 15: a corner that lowers KVCO further has no code left there.
- Still open: with that table, the same development oscillator's
  parameters at slow and fast (params.json of the model bench's
  development runs at those corners, evaluated with model/bands.py; model,
  not a bench run with the table) give bw_min 1.46 MHz at slow (band 1 at
  vtune 1.4 V, 40 MHz/V, code 12) and 1.22 MHz with 47.6 deg at fast (band
  10 at 0.4 to 0.65 V, 39 MHz/V, code 12): at a corner a band is used on
  another part of its curve than at typical, where its slope is lower, and
  one code per band chosen at typical does not follow. The levers are the
  oscillator's slope evenness along each band (the larger share) and the
  pump table's rule (centring each band over its whole sweep rather than
  its typical in-window span would hedge the corners).
- Attempt 1, the sign-off run with the table in place (`.ci/run` on a clean
  clone of commit 943f8ab, model bench; model on schematic blocks): typical
  1.93 to 3.12 MHz, 57.7 deg (met); fast 1.44 to 2.96 MHz, 50.7 deg
  (bw_min missed, band 13 at 0.65 V, 42 MHz/V, code 14); slow 1.32 to
  4.05 MHz, 53.4 deg (both bandwidth rows missed: band 1 at 1.4 V, 36
  MHz/V, code 12, and band 3 at 0.9 V, 90 MHz/V, code 15), and the slow
  bench then failed on its lock time (docs/failures/rn-vtune-excursion-
  at-release.md). Band 3's code 15 comes from the table's rule: at typical
  band 3 touches the window only at its bottom point (4.0953 GHz at 0.4 V,
  63 MHz/V), so its code was set for that one point; at slow the same band
  holds 4.0 GHz mid-curve at 90 MHz/V. The next attempt: centre each band
  over its whole sweep (or weigh the corners' spans) in model/pump_table.py,
  and flatten the slope along each band (vco-kvco-flatness.md).
