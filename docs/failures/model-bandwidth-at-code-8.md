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
- Attempt 2 (the blocks characterised on the bias block's currents,
  char-bias-currents-at-corners.md; model bench `signoff sim
  signoff/slorq.toml model --corner X`, schematic blocks; analog/cp.spice as
  last changed in commit fff2689). With attempt 1's table the rows now read:
  typical 1.95 to 3.14 MHz, 57.7 deg; fast 1.73 to 3.39 MHz, 53.4 deg (met);
  slow 1.30 to 3.70 MHz, 54.8 deg (bw_min missed: band 1 at 1.4 V, 40.7
  MHz/V, code 12). The codes that meet all three rows, per band and corner
  (a scan of codes 1..15 with model/bands.py on the three runs'
  params.json): slow needs 15 in band 1 and 14 or 15 in bands 2 to 5; fast
  needs 11 or more in bands 8 to 10 and 12 or more in 11 to 13; typical 9 or
  more in bands 3 and 4 and 10 or more in 5 to 10. Every band has a code
  that meets every corner.
- What the corners do to the curves (the same runs): each band's frequency
  moves by -3.5 to -4.9 % at slow and +3.5 to +4.7 % at fast, more than the
  window's half-width, so at a corner a band may lie in the window on any
  part of its sweep; and the C-V curve moves along vtune (steepest part at
  about 0.9 V typical, 0.8 V slow, 1.05 V fast), so one end of the sweep
  runs down its flank: a band's least slope falls to 0.63 to 0.77 of its
  typical least at slow (1.15 to 1.4 V) and to 0.84 to 0.92 at fast (0.4
  to 0.65 V), while its greatest slope stays within -7 to +3 %.
- Rules tried on the typical parameters, evaluated on the three runs'
  params.json (model/bands.py; bw_min..bw_max, pm_min):
  - the old rule (the band's typical in-window set): slow 1.30 (band 1);
  - each band centred over its whole sweep: codes 12 (bands 0-5), 13
    (6-10), 14 (11-14), 15 (15); slow 1.30 (band 1), fast 1.72 to 3.12;
  - over its span in the window widened by the corners' shift (3 to 6 %):
    slow 1.20 to 1.30 (band 1);
  - the whole sweep with the least slope also taken at x 0.66 to 0.68:
    band 1 gets code 14, slow 1.494 (missed by 0.4 %);
  - the whole sweep with the least slope also taken at x 0.63 (the least
    ratio seen): code 15 in every band.
- Fix made: model/pump_table.py judges each band over its whole sweep and
  also at its least typical slope times LOW_SLOPE_DERATE = 0.63 (the least
  ratio of the corners' least slope to typical's), centring as before. The
  table it gives from the typical parameters is code 15 (381 uA at
  typical) in every band: the rule asks for more than the top code in 15
  of the 16 bands. Model bench with it (the same commands, rerun after the
  table): typical 2.26 to 3.72 MHz, 57.1 deg, lock time 7.78 us; slow
  1.60 to 3.83 MHz (band 1 at 1.4 V, 40.7 MHz/V; band 0 at 0.87 V, 97
  MHz/V), 54.3 deg, 6.26 us; fast 1.83 to 3.46 MHz (band 13 at 0.65 V, 42.5
  MHz/V), 54.1 deg, 7.17 us: every row met at every corner in the model,
  on schematic blocks. The transistor loop was not run with it.
- What this leaves: the table no longer sets the current band by band; every
  band sits at the top code, so a corner that lowers the slope further, or
  a pump that delivers less than its DC current in the loop
  (cp-long-pulse-charge-sharing.md: about 0.75), has no code left, and at
  slow the top band is within 4 % of 4 MHz (band 0, 97 MHz/V). The planted
  fault cp_msb_leg_half (code 15 at 11 units instead of 15), estimated by
  scaling the three runs' currents (not run as a fault): typical 1.68 MHz
  (met), slow 1.20, fast 1.42 MHz (missed): it is seen at slow and fast
  only. The levers are those of attempt 1: the oscillator's slope
  evenness along each band (vco-kvco-flatness.md), and a filter or pump
  range that puts the bandwidth's centre at a middle code.

## Reverted

- The change above (commit 2b9b62d) is reverted in commit 1e2927b: in the
  sign-off run on ad2e753 the transistor loop's phase step at typical and
  slow left the tuning range within 75 ns (band 6 and band 2, code 15,
  lock voltages near 0.7 V), and lock_typical, met before, was missed
  (docs/failures/loop-step-below-range-at-code-15.md). The characteriser
  runs on ideal bias currents and the table is the earlier one until the
  loop has room for its step at every lock voltage.

## Made again

- The characteriser on the bias block's currents and the table of code 15
  in every band are back (char-bias-currents-at-corners.md, "Made again").
  Model bench, `signoff sim signoff/slorq.toml model --corner
  typical,slow,fast`, on this round's tree (extracted layout (pump),
  schematic (other blocks)): typical 2.26 to 3.72 MHz, 57.1 deg, lock time
  7.78 us; slow 1.60 to 3.83 MHz (band 1 at 1.4 V, 40.7 MHz/V; band 0 at
  0.87 V, 97 MHz/V), 54.3 deg, 6.26 us; fast 1.83 to 3.46 MHz (band 13 at
  0.65 V, 42.5 MHz/V), 54.1 deg, 7.17 us: loop_bandwidth_low and
  loop_bandwidth_high met at every corner in the model, the same figures as
  the schematic pump gave in 2b9b62d's run (the drawn pump's DC currents
  are the schematic's within 0.3 %). The margins left: 0.095 MHz at slow's
  bottom (6 %), 0.17 MHz at slow's top (4 %); every band at the top code,
  so a slope that falls further at a corner has no code left.
- regmap/pump_table.json from model/pump_table.py on the new typical
  parameters: code 15 in every band, as before the revert.
