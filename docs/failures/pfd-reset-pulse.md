# pfd: a shorter reset pulse for the pump's gain near zero; the pulse was too short

- Seen: benches/pfd.sp on the drawn pump's extraction (`signoff sim
  signoff/slorq.toml pfd --corner X`, the netlist of the time: reset NAND
  and one inverter, transmission gates 1.8/3.6): reset_pulse_ps 218.53 /
  290.56 / 172.56 (typical / slow / fast), cp_slope_zero_ua 285.09 /
  275.61 / 267.45 against cp_slope_far_ua 213.5 / 219.81 / 205.26
  (cp_slope_ratio 1.335 / 1.254 / 1.303), cp_q0_abs_fc 9.07 / 14.73 /
  6.79, up_upb_skew_ps 18.27 / 20.65 / 16.71, dn_dnb_skew_ps 26.92 /
  31.02 / 23.84. On the pump's schematic (`--schematic`, typical) 219.06
  against 188.14 uA (1.164) and skews 1.69 / 2.26 ps, the figures that
  analog/pfd.spice's header gave then.
- Attempt 1, aim: a shorter pulse, on the reading that the pulse was
  longer than the pump's switching needs. Not built: the development runs
  below showed the pulse to be too short, and a shorter one only worse.
- Cause (development runs of the bench's circuit, e = -500, -2, 0, 2,
  500 ps and +-1000 ps, the pump's switch gates and its legs' nodes probed
  in the extraction, typical): a small phase error moves the end of one
  pulse, so the charge it moves per ps is the pump's current at the
  reset. At 218 ps the pump was still switching: its NOR-driven gates (UP
  dump switch, DN output switch) reach their rails about 200 ps after the
  PFD's edge, and the DN output switch turns on after the DN dump switch
  has turned off, so the NMOS legs' node sn falls (0.805 to 0.718 V) and
  the DN current overshoots to about 320 uA some 240 ps after the edge,
  then decays over some 300 ps. The reset fell on that rising edge of the
  DN current.
- Sweep of the pulse (same runs; first a development-only capacitor on the
  NAND's output rn0, then a long-channel stage in the reset path; the
  1.8/3.6 gates), cp_slope_ratio at typical:

  | pulse (ps) | 218 | 283 | 333 | 360 | 379 | 387 | 513 |
  |---|---|---|---|---|---|---|---|
  | ratio | 1.336 | 1.108 | 1.038 | 1.013 | 0.990 | 0.994 | 0.934 |
  | pump's net charge in lock (fC) | -9.07 | -13.24 | -14.32 | -14.63 | -14.79 | -14.83 | -15.09 |

  At 333 ps the pair skews were 21.9 / 29.2 ps and offset_abs_ps 0.66
  (typical): all worse than at 218 ps, and the pump's net charge in lock
  half again larger, which the loop's static phase error row would feel.
- Attempt 2, kept: the transmission gates into upb and dnb 2.1/5.8. The
  drawn pump puts 15 to 20 fF of wiring on each line, and the 1.8/3.6 gate
  then let upb and dnb rise 18 to 29 ps after up and dn fell; that late
  edge also delays the pump's NOR drivers and widens the DN side's
  break-before-make. With 2.1/5.8 (chain at 360 ps, typical): pair skews
  4.55 / 3.49 ps, the pump's net charge in lock -5.0 fC against -14.6 fC;
  1.8/5.4 gave 4.81 / 10.10 ps and -8.0 fC, 2.4/6.0 9.13 / 7.26 ps and
  -3.1 fC. And a copy of the retiming flop's clock input on fb, which
  removed the 0.4 ps by which that input on ref delays UP (offset_abs_ps
  0.20 against 0.59 at 360 ps, typical). Pulse sweep with both (typical;
  the fb dummy's second inverter 0.5/1): 218 ps 1.354, 283 ps 1.132,
  308 ps 1.092, 333 ps 1.059, 360 ps 1.033, 373 ps 1.023, 400 ps 1.004;
  fast 279 / 296 ps 1.032 / 1.016; slow 511 / 553 ps 0.986 / 0.969.
- Attempt 3 (taken out again, below): reset path NAND, inverter 1/2,
  delay stage NMOS 0.42/0.9 with PMOS 1/0.15, inverter 1/2; gates 2.1/5.8; fb dummy inverter 0.5/1 into
  1.2/2.3. benches/pfd.sp (`signoff sim signoff/slorq.toml pfd --corner
  X`, extracted pump), typical / slow / fast: reset_pulse_ps 386.76 /
  531.73 / 287.34, cp_slope_ratio 1.012 / 0.976 / 1.023, dead_zone_ps 0,
  monotonic 1, up_upb_skew_ps 4.55 / 4.55 / 5.65, dn_dnb_skew_ps 3.50 /
  2.84 / 5.76, offset_abs_ps 0.168 / 0.198 / 0.121, cp_q0_abs_fc 5.24 /
  9.16 / 2.66, fmax_mhz 1000 / 500 / 1000. The bench's transfer span now
  ends at 11.6 ns (10.9 before), since at slow the pulse at e = +1000 ps
  ended after 10.9 ns.
- Seen after attempt 3, on a moving output (benches/cp_pulse.sp, code 13
  into the loop filter, preset 0.9 V): the net charge in lock falls but so
  does the gain near lock. `signoff sim signoff/slorq.toml cp_pulse
  --corner slow`: cp_q0_fc -21.45 fC before, -8.14 after; cp_gain_ua_p100
  / m100 248.3 / 248.6 before, 166.9 / 159.9 after (DC 281 uA); p800 /
  m800 198.7 / 206.8 before, 171.9 / 188.0 after. Development runs of that
  deck (0.9 V only, e = 0, +-100, +-300 ps), three netlists, q0 in fC and
  the gain (q(e) - q(0)) / e in uA at -300 / -100 / +100 / +300 ps:

  | netlist | typical | slow | fast |
  |---|---|---|---|
  | before (218 ps, gates 1.8/3.6) | -21.8; 249 / 274 / 283 / 273 | -21.5; 222 / 249 / 248 / 241 | -25.8; 279 / 281 / 308 / 293 |
  | gates 2.1/5.8, fb dummy, 218 ps reset path | -3.7; 264 / 303 / 296 / 276 | -2.6; 236 / 271 / 262 / 248 | -9.1; 294 / 315 / 324 / 295 |
  | attempt 3 (387 ps) | -9.9; 209 / 183 / 186 / 191 | -8.1; 179 / 160 / 167 / 173 | -14.1; 250 / 215 / 214 / 220 |
  | 1.8/3.6 gates, 0.9 um delay stage (slow only) | | -25.7; 173 / 151 / 160 / 165 | |

  DC currents 331 / 281 / 402 uA. At typical with a 2 ps step, e = +-2,
  +-10, +-30 ps: the fix 181 to 186 uA (flat); the short-pulse netlist 320
  to 378 uA (378 at -10 ps, 320 at +30), against 264 to 303 at +-100 and
  +-300: the same excess near zero that the pfd bench's ratio shows on a
  held output. So the long pulse makes the gain near zero linear but
  about 0.56 (typical) of the DC current, against about 0.85 at the old
  lock point; the loop's bandwidth and the model's agreement with it
  follow that gain (not run: no loop or model bench was run with this
  netlist). Cause not analysed; the likely path is the pump's switched
  nodes following its output while both paths are on
  (docs/failures/cp-long-pulse-charge-sharing.md).
- The 387 ps reset path was then taken out: analog/pfd.spice went back to
  the NAND and one inverter (218 ps), with the 2.1/5.8 gates and the fb
  dummy kept; its header still described the 387 ps path. That netlist,
  for the record (the one the next round started from): benches/pfd.sp, development runs of
  the bench's deck with that netlist (extracted pump), typical / slow /
  fast: reset_pulse_ps 218.09 / 290.67 / 172.06, cp_slope_ratio 1.354 /
  1.269 / 1.333 (not within 5 %), cp_q0_abs_fc 0.90 / 0.84 / 0.29,
  up_upb_skew_ps 4.55 / 7.16 / 5.65, dn_dnb_skew_ps 2.10 / 2.84 / 4.49,
  offset_abs_ps 0.574 / 0.534 / 0.297, dead_zone_ps 0, monotonic 1,
  fmax_mhz 1000 / 1000 / 1500. On the moving output it is the one with
  the smallest net charge and the highest gain (table above).
- Left open:
  - offset_abs_ps at fast is 0.121 against 0.036 before; the 0.036 looks
    like the retiming flop's 0.4 ps on ref cancelling the rest, which the
    fb dummy now leaves in view (DN ends 0.1 to 0.2 ps after UP with the
    drawn pump's unequal line loads). Typical and slow are lower than
    before (0.380 and 0.467).
  - On the pump's schematic the ratio stays at 1.11 to 1.12 for any pulse
    from 382 to 655 ps (development runs, typical): that pump's charge per
    ps of error is about 205 uA within +-10 ps and 176 to 190 uA between
    50 and 1000 ps. The pulse length does not move it; it is the pump's.
  - The DN side's break-before-make is the pump drivers'; with it gone the
    pulse could be shorter.

## The redesigned pump (schematic): why the slope near zero was 17 % high; a 299 ps pulse

- Seen: the pump redesigned (analog/cp.spice: cascode-switched steering,
  make-before-break drivers, LSB 30 uA; its drawn layout is still the
  earlier pump, so every run below is on the pump's schematic). benches/pfd.sp
  with the netlist above (218 ps reset path, gates 2.1/5.8, fb dummy),
  `signoff sim signoff/slorq.toml pfd --corner X --schematic`, typical /
  slow / fast: reset_pulse_ps 216.53 / 287.52 / 170.93, cp_slope_zero_ua
  283.11 / 273.02 / 272.17 against cp_slope_far_ua 241.79 / 239.68 /
  238.27 (cp_slope_ratio 1.171 / 1.139 / 1.142), cp_gain_err_small_pct
  18.5 / 14.6 / 15.8, slope_zero 1.073 / 1.064 / 1.078,
  gain_err_small_pct 7.34 / 6.44 / 7.75, gain_err_pct 6.04 / 5.80 / 5.21,
  dead_zone_ps 0, monotonic 1, up_upb_skew_ps 3.825 / 5.335 / 3.646,
  dn_dnb_skew_ps 3.955 / 6.198 / 3.679, up_dn_skew_ps 0.501 / 0.690 /
  0.335, up_dn_width_diff_ps 0.561 / 0.763 / 0.365, offset_abs_ps 0.527 /
  0.732 / 0.326, cp_q0_abs_fc 1.606 / 0.016 / 0.701, fmax_mhz 1000 / 1000
  / 1500.
- Cause, two parts (development runs of the bench's circuit, typical, the
  pump's steering devices' drain currents probed through 0 V sources, e
  swept from -500 to 500 ps):
  - The pump's current settles for some 300 ps after a switch edge. After
    a Miller dip of -390 uA (UP) and -250 uA (DN) about 100 ps after the
    line crosses vdd/2, the UP current is 244 to 249 uA from 175 to 250 ps
    and falls to 239 uA by 600 ps, while the dump device's gate still
    creeps to its off-level through the weak low-Vt pull-up (gud 0.96 V at
    200 ps, 1.06 V at 700 ps; vph 1.135 V); the DN current rings (216 uA
    at 200 ps, 255 at 250) as the legs' common drain sn3, kicked 30 mV low
    when the dump device turns off, recovers through the on cascode (0.220
    V at 225 ps, 0.228 V after 400 ps), and is 241 uA by 400 ps. The
    charge per ps of pulse width, dQ/dW, is what a small error sees: UP /
    DN 255 / 268 uA at 217 ps, 246 / 253 at 250 to 260 ps, 243 / 243 at
    300 ps, 240 / 240 at 340 ps (DC 239.2 / 239.4 uA).
  - The PFD's own width transfer, slope_zero 1.073. The reset NAND and the
    updn NOR switch when the later input rises (both inputs at once at e =
    0), and their loads and Miller kicks sat on cu and cd, which drive the
    output chains; and rst came while the later pulse's chain and the
    pump's drivers behind it were still settling: at e = +-500 ps the
    later pulse ended 3.1 to 3.5 ps before the earlier one, against 0.5 ps
    at e = 0. With 15 fF loads in place of the pump: 1.041.
  At e = +2 ps the earlier pulse widened by 1.15 ps and the later one
  shortened by 1.0 ps: 0.575 x 255 + 0.5 x 268 = 283 uA per ps of error,
  against 242 far out.
- Attempt 4, a longer pulse alone (a weak middle inverter, NMOS 0.42/L,
  between the NAND's inverter and rst; typical, e = -500, -50, -10, -2, 0,
  2, 10, 50, 500 ps): 280 ps (L 0.15) ratio 1.069, 297 ps (0.3) 1.057, 322
  ps (0.45) 1.046, 344 ps (0.6) 1.041, with slope_zero 1.037 / 1.033 /
  1.027 / 1.025: the pump's part falls to 1.02, the PFD's stays at 2.5 to
  3.7 %. Not kept.
- Attempt 5, kept: the NAND and the NOR fed from copies of the pulse of
  their own, ru and rd (an inverter 0.5/1 on bu, bd), so that their
  switching no longer loads cu and cd; reset path NAND, inverter 1/2,
  middle inverter NMOS 0.42/0.15 with PMOS 1/0.15, inverter 1/2. With 15
  fF loads slope_zero 1.013 at 236 ps and 1.001 at 315 ps. With the pump
  (same development runs): 236 ps (no middle pair) ratio 1.102, 279 ps
  (middle NMOS 1/0.15) 1.047, 299 ps (0.42/0.15) 1.034, 316 ps (0.42/0.3)
  1.027; the 299 ps path at slow (399 ps) 1.025, at fast (238 ps) 1.036.
  279 ps leaves no room at typical; 299 ps is kept.
- Seen on the way, a bench matter: at fast, e = +-1000 ps, the first run
  of the new netlist gave out = -+3019 ps (dead_zone_ps 1000, monotonic
  0). The operating point left bu and bd near mid-supply (nothing drives
  them while ref and fb are low), so rd or ru sat at 0.9 V and the first
  reference edge fired the reset alone; DN then stayed high until the
  second reference edge, inside the measured span. benches/pfd.sp now
  presets both flops clear (.ic on bu, bd at vdd), as benches/loop.py and
  benches/cp_pulse.sp do: against the run without it, e = +-1000 ps at
  fast came right, e = +-500 ps at fast moved by 0.25 ps and 0.1 fC, every
  other point by at most 0.02 ps and 0.003 fC. The characteriser's retiming deck
  (benches/char_retime.sp) stopped the same way at fast on this netlist
  ("q does not read 0 at e = 0"); it, benches/retime.sp and
  benches/char_pfd.sp preset the flops likewise now (char_retime at fast
  then gave a window of 445.3 ps each side and tcq 159.5 ps).
- Figures (benches/pfd.sp, `signoff sim signoff/slorq.toml pfd --corner X
  --schematic`), typical / slow / fast: reset_pulse_ps 298.62 / 398.92 /
  238.17, cp_slope_zero_ua 246.82 / 242.59 / 245.22 against
  cp_slope_far_ua 238.72 / 236.51 / 236.69 (cp_slope_ratio 1.034 / 1.026
  / 1.036), cp_gain_err_small_pct 4.33 / 3.69 / 5.19, slope_zero 1.013 /
  1.010 / 1.013, gain_err_small_pct 1.34 / 1.12 / 1.30, gain_err_pct 1.03
  / 0.88 / 0.83, dead_zone_ps 0, monotonic 1, up_upb_skew_ps 3.511 /
  4.470 / 3.361, dn_dnb_skew_ps 3.570 / 4.750 / 3.398, up_dn_skew_ps
  0.349 / 0.317 / 0.274, up_dn_width_diff_ps 0.407 / 0.389 / 0.307,
  offset_abs_ps 0.361 / 0.348 / 0.261, cp_q0_abs_fc 2.14 / 0.63 / 0.67
  (typical -1.61 fC at 217 ps and -2.14 at 299: the longer pulse weights
  the UP/DN difference of dQ/dW longer), fmax_mhz 1000 / 500 / 1000 (1000
  / 1000 / 1500 before).
- The new figure, the net charge over one whole cycle in lock at code 15,
  q0_c15_0p5_fc / 0p9 / 1p3 (out held at 0.5 / 0.9 / 1.3 V): typical
  -1.68 / -4.60 / -7.51, slow 2.44 / -1.00 / -5.53, fast 0.91 / -1.77 /
  -4.53 fC; q0_c15_worst_fc 7.51 / 5.53 / 4.53 on the pump's schematic.
  The aim of +-5 fC is for the drawn pump's extraction; not run, as no
  extraction of the redesigned pump exists yet.
- On a moving output (benches/cp_pulse.sp, code 11, preset 0.9 V, `signoff
  sim signoff/slorq.toml cp_pulse --corner X --schematic`), the charge per
  cycle over the error against the DC current, at +100 / -100 / +300 /
  -300 / +800 / -800 ps:

  | corner | ratios | DC UP / DN (uA) | cp_q0_fc |
  |---|---|---|---|
  | typical | 0.967 / 0.969 / 0.953 / 0.955 / 0.936 / 0.942 | 334.4 / 334.8 | -2.63 |
  | slow | 0.953 / 0.957 / 0.941 / 0.946 / 0.920 / 0.935 | 283.7 / 283.4 | -0.34 |
  | fast | 0.969 / 0.969 / 0.956 / 0.957 / 0.941 / 0.930 | 406.0 / 407.2 | -2.28 |

  With the 217 ps path the same bench gave 1.025 / 1.050 at +-100 ps
  (typical), 1.018 / 1.043 (slow), 0.999 / 1.013 (fast): the longer pulse
  takes the excess near zero out and leaves the gain 3 to 8 % under the DC
  current over +-100 to +-800 ps, the pump's own shortfall on a moving
  output (docs/failures/cp-long-pulse-charge-sharing.md). The +-300 ps
  points at slow (0.941, 0.946) and every +-800 ps point lie outside 5 %;
  the model and the pump table take this gain as measured
  (benches/char_cp_gain.sp), not the DC current.

## On the redrawn pump's extraction

- Run: `signoff sim signoff/slorq.toml pfd --corner X` on the extraction
  of the redrawn pump (docs/failures/cp-layout-redraw.md), the PFD as
  above; typical / slow / fast: reset_pulse_ps 299.32 / 399.93 / 239.00,
  cp_slope_ratio 1.043 / 1.011 / 1.038 (cp_slope_zero_ua 248.1 / 238.7 /
  245.5 against cp_slope_far_ua 237.8 / 236.1 / 236.6): within 5 % at
  every corner; dead_zone_ps 0, monotonic 1; up_upb_skew_ps 3.17 / 4.55 /
  3.25, dn_dnb_skew_ps 1.70 / 3.07 / 2.16; offset_abs_ps 0.98 / 0.94 /
  0.49; cp_q0_abs_fc (code 8) 7.19 / 3.69 / 4.90; fmax_mhz 1000 / 500 /
  1000.
- The net charge of a whole cycle in lock at code 15: q0_c15 at 0.5 / 0.9
  / 1.3 V -11.49 / -14.57 / -17.49 fC (typical), -3.76 / -7.35 / -11.74
  (slow), -7.67 / -10.44 / -13.17 (fast); worst 17.49 / 11.74 / 13.17 fC
  against the aim of +-5 fC: missed at every corner. About 10 fC of it is
  the drawing's (the schematic gives -1.68 / -4.60 / -7.51 at typical);
  the wiring runs that locate it are in docs/failures/cp-layout-redraw.md.
