# pfd: device voltages over the 1.95 V rating

- Check: benches/pfd.sp prints the largest |Vgs|, |Vgd|, |Vgb| and |Vds|
  over the MOSFETs of analog/pfd.spice (56 before the fix below, 65
  with it), over every time point of its 28
  transient runs (vdev_pfd_gs_v, vdev_pfd_gd_v, vdev_pfd_gb_v,
  vdev_pfd_ds_v); the rating it states is 1.95 V (SkyWater's SKY130 device
  documentation, as benches/osc.sp and benches/div.sp hold it).
- Seen (`signoff sim signoff/slorq.toml pfd --corner X`: the drawn pump's
  extraction, the pfd and the retiming flop schematic; 2026-12-21), gs /
  gd / gb / ds in V:
  - typical: 2.012 / 2.009 / 2.012 / 2.135
  - slow: 1.916 / 1.913 / 1.916 / 2.015
  - fast: 2.103 / 2.100 / 2.103 / 2.267
  The bench names the device of each: MNO (the updn output inverter's
  NMOS, gate orn) for gs, gd and gb at each corner; for ds MNNc (the reset
  NAND's second half, drain rn0, source nn2) at typical and slow, MNNa
  (the first half, drain rn0, source nn1) at fast. ds is over the rating at every corner, gs,
  gd and gb at typical and fast.
- Where (a development deck: the bench's circuit at typical, e = 0 only,
  every PFD net's extremes over 0 to 11.6 ns; its device figures are those
  of the bench's e = 0 run, 2.012 V on orn and 2.134 V across the NAND):
  - the NAND's inner nodes nn1 and nn2 (between the series NMOS of each
    half) sit at -0.33 V for the whole cycle: -0.117 V at 9.55 ns as ru
    and rd fall at the reset's end (9.547 ns at vdd/2), -0.319 V by
    9.60 ns, -0.334 V at 9.755 ns, still -0.329 V at 10.6 ns and -0.314 V
    at 9.2 ns before the next pulse. rn0 is then at vdd, so the upper
    device of each half (MNNa, MNNc) holds 1.8 + 0.33 = 2.13 V from drain
    to source between the pulses.
  - orn (the updn NOR's output) reaches 2.012 V at 9.255 ns, while ru and
    rd rise together through 0.83 V, before the NOR's 0.5 um NMOS pull it
    down (orn falls through vdd/2 at 9.291 ns); MNO's gate is orn.
  - other nets past the rails at e = 0: the PMOS stacks' inner nodes n1u,
    n1d (TSPC flops) 2.076 V and no1, no2 (NOR) 2.111 V, the flops' a
    nodes 1.914 V and -0.109 V, n2u, n2d -0.110 V; none of these sets a
    figure (their devices' terms stay below those above).
- Cause (read from those waveforms): both halves of the NAND turn off at
  once, as ru and rd fall together at the end of every reset; the inner
  node of each series stack is then left with no path to either rail and
  takes the charge of the two falling gates (their overlap and channel
  charge), and it returns towards 0 V only by the devices' leakage
  (5 mV from 9.75 to 10.6 ns). orn: the gates of the four NOR devices on it rise
  together (ru and rd) and couple into it through their gate-drain
  capacitance before the NMOS turn on; its own load (MNO 0.5 um, MPO 1 um
  of gate) is light.
- Attempts (a development deck: the bench's circuit, the pfd subcircuit
  of each attempt, e = 0 only unless said, every device's four terms and
  every PFD net's extremes; gs / gd / gb / ds in V; pulse = the shorter of
  UP and DN at e = 0; the deck gives the design before's e = 0 run of the
  bench to the last digit: 2.012 / 2.009 / 2.012 / 2.134):
  | attempt | typical | fast | pulse, typ. |
  |---|---|---|---|
  | none | 2.012 / 2.009 / 2.012 / 2.134 | 2.103 / 2.100 / 2.103 / 2.267 | 299.3 |
  | 1: holders 0.42 on n1u/n1d (NMOS, gate rst), nn1/nn2 (NMOS, gate orn), no1/no2 (PMOS, gate rn0) | 1.989 / 1.986 / 1.989 / 1.989 | 2.079 / 2.077 / 2.079 / 2.079 | 303.4 |
  | 2: 1 and the updn inverter 1/2 (0.5/1) | 1.970 / 1.968 / 1.970 / 1.970 | 2.059 / 2.058 / 2.059 / 2.059 | 302.2 |
  | 3: 2 and the nn holders 1/0.5 (more load on orn) | 1.944 / 1.940 / 1.944 / 1.949 | 2.035 / 2.031 / 2.035 / 2.044 | 294.3 |
  | 4: 3 with the n1 holders to a in place of ground | 1.997 / 1.996 / 1.997 / 1.972 | 2.096 / 2.094 / 2.096 / 2.070 | 306.4 |
  | 5: 4 and the inverter rn0 -> r1 0.75/1.5 | 1.997 / 1.996 / 1.997 / 1.972 | not run | 304.9 |
  | 3 with the n1 holders 1 (0.42) | 1.945 / 1.941 / 1.945 / 1.949 | not run | 302.2 |
  | 3 with MP1u/MP1d 1.5 (1) | 1.945 / 1.941 / 1.945 / 1.945 | not run | 299.3 |
  | 6: 3 and the middle NMOS 0.42/0.17 | 1.944 / 1.939 / 1.944 / 1.947 | not run | 298.1 |
  | 7: 6, NAND PMOS and middle PMOS 0.5, a 1/1 gate on fbd2 | 1.921 / 1.920 / 1.921 / 1.949 | not run | 281.4 |
  | 8: 7, holders 0.42 on n2u/n2d (NMOS, gate rst), the no1/no2 holders 1 (0.42), middle NMOS 0.42/0.2 | 1.919 / 1.918 / 1.919 / 1.937 | 2.006 / 2.005 / 2.006 / 2.032 | 294.9 |
  | 8 with the middle NMOS 0.42/0.22, 0.42/0.26 | 1.919 / 1.918 / 1.919 / 1.937 (both) | not run | 296.0, 299.7 |
  | 8 with the middle NMOS 0.42/0.3 | not read | not run | 305.6 |
  In 4 the n1 node took a's dips (a to -0.197 V as the clock fell, n1 to
  2.097 V): dropped. In 5, 6 and the two rows above 6 the n1 (as rst
  rises) and r1 kicks stayed at 1.94 to 1.95 V. Attempt 6 on the whole bench (`signoff sim
  signoff/slorq.toml pfd --corner X`): typical 1.9439 / 1.9585 / 1.9439 /
  2.0384, slow 1.8741 / 1.8988 / 1.8753 / 1.9668, fast 2.0337 / 2.0300 /
  2.0337 / 2.1933; the ds figure was MN5u's in the fmax runs: at 2 GHz the
  clock falls while rst is high, so MN5 and MN6 are both off and n2u sat
  at -0.30 V (development deck, 2 GHz, e = +-200 ps) under bu at 1.74 V.
  Attempt 8 adds its holder: the same 2 GHz runs give 1.937 V for ds.
- Fix (attempt 8 with the middle NMOS 0.42/0.26, analog/pfd.spice; 65
  MOSFETs, benches/pfd.sp's list with them): each inner node of a series
  stack held at a rail by a small device while both devices of its stack
  are off, the holder's gate on a net that is on only in that state
  (rst, orn, rn0), so that no holder fights its stack; the updn inverter
  1/2, the NAND's and the middle inverter's PMOS 0.5, a 1/1 gate on the
  dummy's output, the middle inverter's NMOS 0.42/0.26 to give the reset
  pulse back its length. The bench (`signoff sim signoff/slorq.toml pfd
  --corner X`, 2026-12-21), gs / gd / gb / ds in V:
  - typical: 1.9185 / 1.9175 / 1.9185 / 1.9478 (mnh1, mno, mnh1, mpod)
  - slow: 1.8681 / 1.8964 / 1.8727 / 1.8922 (mn5d, mn3d, mn5d, mn5d)
  - fast: 2.0059 / 2.0050 / 2.0322 / 2.0497 (mnh1, mno, mn5d, mnhd)
  Met at typical (0.002 V to spare on ds) and slow; not met at fast. All
  the bench's figures, the same command on the design before (a copy of
  the tree before this change, the same pump extraction) and after:

  | figure | before (typical / slow / fast) | after |
  |---|---|---|
  | reset_pulse_ps | 299.32 / 399.93 / 239 | 299.71 / 396.65 / 239.12 |
  | up_pulse_ps | 300.13 / 400.73 / 239.3 | 300.52 / 397.52 / 239.41 |
  | dn_pulse_ps | 299.32 / 399.93 / 239 | 299.71 / 396.65 / 239.12 |
  | up_dn_width_diff_ps | 0.809 / 0.803 / 0.295 | 0.803 / 0.868 / 0.296 |
  | up_dn_skew_ps | 0.57 / 0.723 / 0.425 | 0.572 / 0.727 / 0.427 |
  | up_upb_skew_ps | 3.172 / 4.553 / 3.252 | 3.171 / 4.578 / 3.252 |
  | dn_dnb_skew_ps | 1.701 / 3.067 / 2.157 | 1.702 / 3.109 / 2.16 |
  | offset_abs_ps | 0.98261 / 0.9362 / 0.4873 | 0.97372 / 0.99713 / 0.48582 |
  | dead_zone_ps | 0 / 0 / 0 | 0 / 0 / 0 |
  | monotonic | 1 / 1 / 1 | 1 / 1 / 1 |
  | slope_zero | 1.0075 / 1.0059 / 1.0071 | 1.0073 / 1.0065 / 1.0073 |
  | gain_err_small_pct | 1.1633 / 0.8152 / 0.91746 | 0.81889 / 0.6807 / 0.73016 |
  | gain_err_pct | 1.3899 / 1.0929 / 1.0179 | 1.2201 / 1.245 / 1.3054 |
  | cp_q0_abs_fc | 7.1896 / 3.693 / 4.9008 | 7.1923 / 3.6578 / 4.9023 |
  | cp_slope_zero_ua | 248.07 / 238.67 / 245.47 | 247.89 / 239.52 / 244.97 |
  | cp_slope_far_ua | 237.79 / 236.11 / 236.59 | 237.04 / 235.42 / 236.27 |
  | cp_slope_ratio | 1.0432 / 1.0109 / 1.0375 | 1.0457 / 1.0174 / 1.0368 |
  | cp_gain_err_small_pct | 4.752 / 2.1656 / 4.1376 | 4.8954 / 2.1461 / 4.1452 |
  | fmax_mhz | 1000 / 500 / 1000 | 1000 / 500 / 1000 |
  | q0_c15_0p5_fc | -11.49 / -3.7614 / -7.6696 | -11.494 / -3.7135 / -7.6708 |
  | q0_c15_0p9_fc | -14.566 / -7.3549 / -10.439 | -14.573 / -7.2909 / -10.441 |
  | q0_c15_1p3_fc | -17.489 / -11.744 / -13.171 | -17.499 / -11.648 / -13.174 |
  | q0_c15_worst_fc | 17.489 / 11.744 / 13.171 | 17.499 / 11.648 / 13.174 |
  | vdev_pfd_gs_v | 2.0122 / 1.9162 / 2.1031 | 1.9185 / 1.8681 / 2.0059 |
  | vdev_pfd_gd_v | 2.0088 / 1.913 / 2.1002 | 1.9175 / 1.8964 / 2.005 |
  | vdev_pfd_gb_v | 2.0122 / 1.9162 / 2.1031 | 1.9185 / 1.8727 / 2.0322 |
  | vdev_pfd_ds_v | 2.1346 / 2.0146 / 2.2671 | 1.9478 / 1.8922 / 2.0497 |

  The transfer, the match and the pump's charge move by little: the reset
  pulse by +0.4 / -3.3 / +0.1 ps, up_dn_width_diff_ps by at most +0.065
  ps (slow), offset_abs_ps by +0.06 ps (slow), the pair skews by at most
  +0.04 ps, cp_slope_ratio by +0.0025 / +0.0065 / -0.0007, gain_err_pct
  by up to +0.29 points (fast). On a moving output (`signoff sim
  signoff/slorq.toml cp_pulse --corner typical`, before and after) the
  charge per cycle over the DC current x error is 0.993 / 0.988 at +100
  / -100 ps (0.977 / 0.982 before), cp_q0_fc -9.62 fC (-9.61); slow and
  fast after are in analog/pfd.spice's header. The NAND holders fight
  the NAND's PMOS for a moment while one input is high
  (docs/failures/pfd-nand-holder-fight.md). The retiming flop's window
  (`signoff sim signoff/slorq.toml retime --corner X`, its updn from this
  pfd) is +-600 / +-831.25 / +-437.5 ps at typical / slow / fast after,
  +-587.5 / +-806.25 ps at typical / slow before (the same command on the
  copy of the tree before; fast before not run here); dly_rise_ps 837.16 /
  1141.8 / 615 after, 846.77 / 1152.7 before at typical / slow.
- Left open, fast (1.89 V, so 0.06 V past a rail is the whole margin): in
  the development deck (attempt 8, e = 0) some 20 nets still go more than
  0.06 V past a rail (up to 0.22 V: no1, no2 at 2.11 V while orn is high,
  which no device sees whole), each the kick of a fast input edge through a gate's
  gate-drain capacitance into a light load, or a TSPC node's clock
  feedthrough: n1 2.03 V as rst rises, a 2.00 V and -0.11 V at the clock's
  edges, orn 2.01 V, r1 1.99 V, r2 1.99 V, rst 1.97 V, rn0 1.97 V and
  -0.10 V, up and dn 1.97 to 1.98 V, cu, cd 1.96 V. No one device or net
  carries it; each would need its kick roughly halved (a heavier load or a
  slower input edge on each, which moves the reset path's timing, or a
  static flop in place of the TSPC's dynamic nodes, as
  docs/failures/div8-tspc-device-voltage.md concludes for div8_tspc).
- The whole range of temperature and supply (development, not a sign-off
  check): `python3 model/pvt.py decks OUT COMBO... --bench pfd --cells
  CELLS` over the 12 combinations of `all` (OUT a run folder; CELLS the
  cells.spice of the typical run above, the drawn pump's extraction and
  the other blocks' schematics; two commands of 8 and 4 combinations, 2
  and 1 at a time; 2026-12-21), then `python3 model/pvt.py table OUT`; every
  run ok. gs / gd / gb / ds in V:
  | combination | gs / gd / gb / ds | dead_zone_ps | monotonic | reset_pulse_ps | cp_slope_ratio | fmax_mhz |
  |---|---|---|---|---|---|---|
  | tt, -40 C, 1.71 V | 1.828 / 1.837 / 1.834 / 1.871 | 0 | 1 | 320.3 | 0.937 | 500 |
  | tt, -40 C, 1.89 V | 2.014 / 2.030 / 2.014 / 2.084 | 0 | 1 | 267.1 | 1.038 | 1000 |
  | tt, 85 C, 1.71 V | 1.823 / 1.822 / 1.827 / 1.845 | 0 | 1 | 332.9 | 1.044 | 1000 |
  | tt, 85 C, 1.89 V | 2.012 / 2.006 / 2.012 / 2.072 | 0 | 1 | 287.4 | 1.072 | 1000 |
  | ss, -40 C, 1.71 V | 1.849 / 1.904 / 1.868 / 1.935 | 0 | 1 | 382.8 | 1.094 | 500 |
  | ss, -40 C, 1.89 V | 2.019 / 2.022 / 2.019 / 2.061 | 0 | 1 | 313.7 | 0.980 | 1000 |
  | ss, 85 C, 1.71 V | 1.868 / 1.896 / 1.873 / 1.892 | 0 | 1 | 396.7 | 1.017 | 500 |
  | ss, 85 C, 1.89 V | 2.013 / 2.012 / 2.015 / 2.035 | 0 | 1 | 338.5 | 1.047 | 500 |
  | ff, -40 C, 1.71 V | 1.827 / 1.851 / 1.827 / 1.915 | 0 | 1 | 281.7 | 1.020 | 1000 |
  | ff, -40 C, 1.89 V | 2.006 / 2.005 / 2.032 / 2.050 | 0 | 1 | 239.1 | 1.037 | 1000 |
  | ff, 85 C, 1.71 V | 1.826 / 1.834 / 1.826 / 1.912 | 0 | 1 | 290.0 | 1.066 | 1000 |
  | ff, 85 C, 1.89 V | 2.008 / 2.001 / 2.028 / 2.034 | 0 | 1 | 253.6 | 1.076 | 1000 |
  ff, -40 C, 1.89 V and ss, 85 C, 1.71 V are signoff's fast and slow
  corners and give their figures to the printed digits. No dead zone and a
  monotonic transfer at all 12. The device voltages are within 1.95 V at
  each 1.71 V combination (at most 1.935 V, ds at ss -40 C) and over it at
  each 1.89 V one (2.03 to 2.08 V, ds), as at the fast corner above.
  cp_slope_ratio is outside 1 +- 0.05 at five: 1.094 (ss -40 C 1.71 V),
  1.066 (ff 85 C 1.71 V), 1.076 (ff 85 C 1.89 V), 1.072 (tt 85 C 1.89 V)
  and 0.937 (tt -40 C 1.71 V); the design before gave 1.085 and 1.075 at
  ss -40 C 1.71 V and ff 85 C 1.89 V (DATASHEET.md, from an earlier run of
  these decks) and had no run at the others; the pulse's length was chosen at signoff's
  three corners only.
- Runs: `signoff sim signoff/slorq.toml pfd --corner typical|slow|fast`
  (the bench with the device check, 2026-12-21; before and after the fix),
  the development deck above (kept outside the project's files), and
  model/pvt.py's decks and table (above).

## The holders of the NAND made weaker (the design in analog/pfd.spice)

- The cut above (holders MNH1, MNH2 at 1/0.5) pulls rn0 down to 1.13 V
  for a moment while one input is high
  (docs/failures/pfd-nand-holder-fight.md). Kept: MNH1, MNH2 at 0.42/1,
  and the middle inverter's NMOS at 0.42/0.22 (0.42/0.26 above) to take
  the reset pulse back towards 300 ps (305.5 ps at 0.42/0.26 with the
  weaker holders: they load orn less).
- The bench (`signoff sim signoff/slorq.toml pfd --corner X`, the drawn
  pump's extraction, 2026-12-22), typical / slow / fast:
  - device voltages gs / gd / gb / ds: 1.9386 / 1.9373 / 1.9386 / 1.9437
    V (typical), 1.8669 / 1.8987 / 1.8717 / 1.8983 V (slow), 2.0249 /
    2.0238 / 2.0306 / 2.0496 V (fast): met at typical and slow, not at
    fast, as with the cut above;
  - reset_pulse_ps 301.69 / 399.05 / 240.87, cp_slope_ratio 1.0415 /
    1.0153 / 1.0342, dead_zone_ps 0 and monotonic 1 at each corner,
    up_dn_width_diff_ps 0.756 / 0.824 / 0.264, offset_abs_ps 0.928 /
    0.953 / 0.455, fmax_mhz 1000 / 500 / 1000; the rest in the header.
  - At typical, with the middle NMOS at L = 0.24 / 0.23 / 0.22: reset
    pulse 303.18 / 302.39 / 301.69 ps, the device figures the same to
    the printed digits.
- The table of the 12 combinations above is of the cut with the 1/0.5
  holders; the rerun on this design is in DATASHEET.md where it was run.


## Capacitors on the light nets, and the retiming flop's new input (2026-12-22)

- The bench with the retiming flop as it now is (analog/retime.spice with
  its capacitors: 3/0.5 NMOS and PMOS gates on d, which is updn, and ck,
  which is ref, on an inverter 1/2 and four transmission-gate gates of 0.5
  um; `signoff sim signoff/slorq.toml pfd --corner X`, the drawn pump's
  extraction rebuilt with `make build/layout/cp_ext.spice`), gs / gd / gb
  / ds in V: typical 1.9386 / 1.9367 / 1.9386 / 1.9436 (MNH1, MNO, MNH1,
  MPOd), slow 1.8666 / 1.8986 / 1.8715 / 1.8989 (MN5u, MN3u, MN5u, MN5d),
  fast 2.0249 / 2.0232 / 2.0322 / 2.0513 (MNH1, MNO, MN5d, MNHd). Within
  the rating at typical and slow, over it at fast, as before the flop's
  change (2.0249 / 2.0238 / 2.0306 / 2.0496).
- Attempts (a development deck: the retime bench's circuit, the pfd with
  22 fF on each switch line in place of the pump, the new retiming flop on
  updn and ref; one transient a phase error, every net of the block; gs /
  gd / gb / ds over e = 0 and +-1000 ps unless said; the deck gives the
  block as it stands 2.0212 / 2.0198 / 2.0212 / 2.0394 V at fast and a
  pulse (UP at e = 0, vdd/2) of 241.9 ps at fast and 300.1 ps at typical,
  the bench's 240.8 and 302.1 ps). Each capacitor is an NMOS gate to vss
  and a PMOS gate to vdd, L = 0.5, W in um:
  | attempt | fast: worst term (net) | pulse fast / typical |
  |---|---|---|
  | 1: W = 1 on n1, n2, a, nn, no, orn, rn0, r1, r2, rst, fbd1, fbd2, ru, rd | 1.993 V (no2, 1.993 V), up and dn 1.978 V | 442.4 / 553.1 ps |
  | 2: 1 with n2, nn, no at 2, and cu, cd 2, cub, cdb 3, up, dn 4 | 1.973 V (n1u) at e = 0, 1.960 V at +1000 ps | not read |
  | 3: 2 with n1, a 2, no 3, orn 1.5 | 1.954 V ds (MN5d: bd over n2d at -0.046 V); no2 1.950 V, up 1.945 V | 426.6 / 603.9 ps |
  | 4: 3 with the reset path twice as strong (NAND NMOS 1, rn0 -> r1 and r2 -> rst inverters 2/4, the middle NMOS 1/0.15, MN3 1) | 1.966 V (nn2 -0.076 V: the stronger NAND) at e = 0 | 357.5 / 394.5 ps |
  | 5: 3 without the capacitors on the reset path's own nets (rn0, r1, r2, rst) | 1.981 V (MPR: r2 1.973 V and -0.091 V, r1 1.979 V) | 338.1 ps / not read |
  Attempt 3 comes within 0.004 V of the rating at fast in this deck, but
  its reset pulse doubles (604 ps at typical against the 300 ps chosen for
  the pump's linearity), and the middle NMOS alone (0.6/0.15, 1/0.15 in
  place of 0.42/0.22) takes it only to 536 and 510 ps; attempt 4, which
  shortens it, lets the NAND's inner nodes go lower again, and attempt 5
  puts the kicks back on the reset path's nets. The switch
  lines up and dn, 1.978 V with 22 fF here and 1.97 to 1.98 V into the
  pump, need their 4/0.5 capacitors (about 35 fF each) to come within the
  rating: that slows the edges into the pump's switch drivers, which
  cp_slope_ratio and the pump's charge would have to be measured again
  for. None was run on the bench; none is kept.
- Left open at fast: best figure on the bench 2.0513 V (ds, MNHd, the
  block as it stands); in the development deck 1.954 V (attempt 3, with
  the pulse at twice its length). Five attempts recorded; the reset
  loop's nets need their capacitors as much as the others (attempt 5), so
  a cut that holds the pulse at 300 ps needs a shorter loop (fewer
  stages, or the middle inverter's delay moved into a capacitor that is
  itself a holder), then the bench, cp_pulse and the loop at the three
  corners.
