# Slorq datasheet

A 4.0 GHz integer-N charge-pump PLL with four 2.0 GHz quadrature phases, hard
IP on SKY130 (sky130A), 1.8 V ±5 %, −40 to 85 °C, reference 122 to 128 MHz,
N = 32. This is the first cut: every analog block is a transistor-level
subcircuit and the closed loop has been run on transistors at the typical
corner; the logic, the block models, the noise budget and the layout are not
built yet.

Every figure below names the run that made it and is tagged **schematic**
(transistor-level SPICE of the blocks on the kit's devices, with junction
areas and estimated wire loads; no layout is extracted yet), **model** (the
linear loop model or behavioural blocks) or **extracted layout** (none yet).
Random jitter and phase noise are not given: the noise budget is not built
yet, and the jitter of a noiseless transient is never random jitter.

## Figures of the sign-off run

The specification's rows, with their limits, are in the README's table of
results. This table holds every figure that a bench printed, at each corner
(typical: tt, 1.80 V, 27 °C; slow: ss, 1.71 V, 85 °C, resistors and
capacitors high; fast: ff, 1.89 V, −40 °C, low). A bench that did not run at
a corner (the loop at slow and fast, whose presets come with the corner
work) shows no figure there.

<!-- figures: begin -->
**bias** (bench `bias`)

| figure | typical | slow | fast |
|---|---|---|---|
| i_cp_ua | 20.275 | 17.286 | 24.562 |
| i_vco_ua | 99.954 | 85.134 | 121.23 |
| i_cml_ua | 50.364 | 42.926 | 61.04 |
| i_div_ua | 50.364 | 42.926 | 61.04 |
| i_bi_ua | 50.364 | 42.926 | 61.04 |
| i_bq_ua | 50.364 | 42.926 | 61.04 |
| i_bib_ua | 50.364 | 42.926 | 61.04 |
| i_bqb_ua | 50.364 | 42.926 | 61.04 |
| i_bfb_ua | 50.364 | 42.926 | 61.04 |
| i_bias_ua | 524.75 | 446.35 | 633.91 |
| startup_ns | 59.817 | 105.08 | 30.435 |
| settle_ns | 59.817 | 105.08 | 30.435 |
| overshoot_pct | 0.021379 | 0.043654 | 0.0015125 |
| i_off_na | 0.89574 | 5.3662 | 0.18431 |
| v_diode_vco_v | 1.0445 | 1.043 | 1.0414 |

**cp** (bench `cp`)

| figure | typical | slow | fast |
|---|---|---|---|
| i_up_ua | 201.23 | 199.36 | 203.47 |
| i_dn_ua | 200.99 | 200.17 | 201.63 |
| mismatch_pct | 0.11834 | 0.40447 | 0.90794 |
| vt_lo_v | 0.2 | 0.22 | 0.2 |
| vt_hi_v | 1.56 | 1.45 | 1.6 |
| i_code1_ua | 25.28 | 25.151 | 25.431 |
| i_code15_ua | 375.38 | 372.51 | 378.33 |
| q_net_fc | 0.94732 | 1.5056 | 0.1773 |
| q_net_worst_fc | 6.7828 | 7.6922 | 7.4706 |
| i_leak_na | 0.12991 | 0.52237 | 0.016593 |
| v_hold_v | 0.90426 | 0.8595 | 0.94856 |
| i_hold_ua | 423.61 | 396.39 | 455.79 |

**div** (bench `div`)

| figure | typical | slow | fast |
|---|---|---|---|
| i_div2_ma | 2.5608 | 2.4332 | 2.6473 |
| i_buf_ma | 1.9401 | 1.691 | 2.2191 |
| i_div8_ua | 63.494 | 61.826 | 64.481 |
| div2_fmin_ghz | 0.5 | 0.25 | 0.25 |
| div2_fmax_ghz | 8 | 7 | 10 |
| div8_fmax_ghz | 6 | 5 | 7 |

**lf** (bench `lf`)

| figure | typical | slow | fast |
|---|---|---|---|
| r1_kohm | 13.958 | 16.285 | 11.659 |
| c1_pf | 27.275 | 30.604 | 24.122 |
| c2_pf | 0.72586 | 0.81803 | 0.63896 |
| r3_kohm | 9.2598 | 10.8 | 7.7378 |
| c3_pf | 0.42357 | 0.4787 | 0.37182 |
| ctot_pf | 28.425 | 31.901 | 25.133 |
| fz_mhz | 0.41805 | 0.31933 | 0.56593 |
| fp2_mhz | 9.352 | 7.1044 | 12.733 |
| fp3_mhz | 71.032 | 53.961 | 96.705 |
| zf1_ohm | 493.7 | 351.36 | 693.89 |
| zf2_ohm | 136.84 | 93.635 | 205.35 |
| zf3_ohm | 62.145 | 42.149 | 94.823 |

**osc** (bench `osc`)

| figure | typical | slow | fast |
|---|---|---|---|
| i_vco_ma | 3.3977 | 3.3708 | 3.4132 |
| vamp_min_v | 0.5632 | 0.48891 | 0.64412 |
| vcm_min_v | 1.0184 | 0.94442 | 1.0847 |
| vcm_max_v | 1.0465 | 0.96731 | 1.1165 |
| f_lo_ghz | 3.6945 | 3.5202 | 3.882 |
| f_hi_ghz | 4.3107 | 4.1365 | 4.4942 |
| overlap_min_pct | 50.03 | 41.998 | 50.176 |
| worst_pair_band | 0 | 0 | 0 |
| kvco_b00_mhz_v | 86.05 | 74.12 | 87.6 |
| fmin_b00_ghz | 4.2247 | 4.0623 | 4.4066 |
| fmax_b00_ghz | 4.3107 | 4.1365 | 4.4942 |
| kvco_b01_mhz_v | 83.99 | 72.79 | 85.28 |
| fmin_b01_ghz | 4.1827 | 4.0201 | 4.3641 |
| fmax_b01_ghz | 4.2667 | 4.0929 | 4.4494 |
| kvco_b02_mhz_v | 82.56 | 71.98 | 83.32 |
| fmin_b02_ghz | 4.1426 | 3.9792 | 4.3244 |
| fmax_b02_ghz | 4.2252 | 4.0512 | 4.4078 |
| kvco_b03_mhz_v | 81.02 | 70.83 | 81.41 |
| fmin_b03_ghz | 4.1025 | 3.939 | 4.2839 |
| fmax_b03_ghz | 4.1835 | 4.0098 | 4.3653 |
| kvco_b04_mhz_v | 79.93 | 70.41 | 79.84 |
| fmin_b04_ghz | 4.0651 | 3.8999 | 4.248 |
| fmax_b04_ghz | 4.145 | 3.9703 | 4.3278 |
| kvco_b05_mhz_v | 77.94 | 69.18 | 77.53 |
| fmin_b05_ghz | 4.0271 | 3.8614 | 4.2096 |
| fmax_b05_ghz | 4.105 | 3.9306 | 4.2872 |
| kvco_b06_mhz_v | 76.54 | 67.88 | 75.83 |
| fmin_b06_ghz | 3.9905 | 3.824 | 4.1736 |
| fmax_b06_ghz | 4.0671 | 3.8918 | 4.2495 |
| kvco_b07_mhz_v | 74.9 | 66.64 | 73.97 |
| fmin_b07_ghz | 3.9543 | 3.7873 | 4.1372 |
| fmax_b07_ghz | 4.0292 | 3.8539 | 4.2111 |
| kvco_b08_mhz_v | 74.29 | 66.03 | 73.02 |
| fmin_b08_ghz | 3.9203 | 3.7515 | 4.1057 |
| fmax_b08_ghz | 3.9946 | 3.8176 | 4.1787 |
| kvco_b09_mhz_v | 72.69 | 64.97 | 71.28 |
| fmin_b09_ghz | 3.8857 | 3.7162 | 4.0709 |
| fmax_b09_ghz | 3.9583 | 3.7812 | 4.1421 |
| kvco_b10_mhz_v | 71.38 | 63.88 | 69.49 |
| fmin_b10_ghz | 3.8521 | 3.6817 | 4.038 |
| fmax_b10_ghz | 3.9235 | 3.7456 | 4.1075 |
| kvco_b11_mhz_v | 69.6 | 62.36 | 67.86 |
| fmin_b11_ghz | 3.8191 | 3.6481 | 4.0047 |
| fmax_b11_ghz | 3.8887 | 3.7105 | 4.0726 |
| kvco_b12_mhz_v | 68.56 | 61.45 | 66.64 |
| fmin_b12_ghz | 3.7874 | 3.6149 | 3.9745 |
| fmax_b12_ghz | 3.8559 | 3.6764 | 4.0412 |
| kvco_b13_mhz_v | 67.12 | 60.23 | 65.13 |
| fmin_b13_ghz | 3.7557 | 3.5828 | 3.9428 |
| fmax_b13_ghz | 3.8229 | 3.643 | 4.0079 |
| kvco_b14_mhz_v | 66.15 | 59.16 | 64.09 |
| fmin_b14_ghz | 3.7247 | 3.5511 | 3.9123 |
| fmax_b14_ghz | 3.7909 | 3.6102 | 3.9764 |
| kvco_b15_mhz_v | 64.77 | 58.1 | 62.67 |
| fmin_b15_ghz | 3.6945 | 3.5202 | 3.882 |
| fmax_b15_ghz | 3.7593 | 3.5783 | 3.9447 |
| vt4g_b06_v | 0.56351 |  |  |
| kvco4g_b06_mhz_v | 58.04 |  |  |
| vt4g_b07_v | 1.0236 |  |  |
| kvco4g_b07_mhz_v | 92.84 |  |  |
| monotonic | 1 | 1 | 1 |
| vt4g_b02_v |  | 0.65832 |  |
| kvco4g_b02_mhz_v |  | 95 |  |
| vt4g_b03_v |  | 1.1384 |  |
| kvco4g_b03_mhz_v |  | 76.44 |  |
| vt4g_b12_v |  |  | 0.92156 |
| kvco4g_b12_mhz_v |  |  | 81.64 |
| vt4g_b13_v |  |  | 1.3104 |
| kvco4g_b13_mhz_v |  |  | 88.2 |

**pfd** (bench `pfd`)

| figure | typical | slow | fast |
|---|---|---|---|
| reset_pulse_ps | 217.73 | 288.95 | 171.54 |
| up_pulse_ps | 217.73 | 288.95 | 171.54 |
| dn_pulse_ps | 218.73 | 290.01 | 172.29 |
| up_dn_width_diff_ps | 0.995 | 1.055 | 0.757 |
| up_dn_skew_ps | 0.505 | 0.543 | 0.456 |
| up_upb_skew_ps | 1.685 | 1.343 | 2.173 |
| dn_dnb_skew_ps | 2.258 | 1.907 | 2.678 |
| offset_abs_ps | 0.94344 | 1.0274 | 0.69127 |
| dead_zone_ps | 0 | 0 | 0 |
| monotonic | 1 | 1 | 1 |
| slope_zero | 1.0549 | 1.045 | 1.06 |
| gain_err_small_pct | 5.6844 | 4.6819 | 6.045 |
| gain_err_pct | 4.3888 | 4.0523 | 3.7772 |
| cp_q0_abs_fc | 2.6717 | 5.0916 | 0.78421 |
| cp_slope_zero_ua | 219.06 | 212.54 | 229.59 |
| cp_slope_far_ua | 188.14 | 187.05 | 190.68 |
| cp_slope_ratio | 1.1644 | 1.1363 | 1.2041 |
| cp_gain_err_small_pct | 17.223 | 14.564 | 21.845 |
| fmax_mhz | 1000 | 1000 | 1500 |

**retime** (bench `retime`)

| figure | typical | slow | fast |
|---|---|---|---|
| window_pos_ps | 668.75 | 943.75 | 462.5 |
| window_neg_ps | 662.5 | 943.75 | 462.5 |
| window_res_ps | 6.25 | 6.25 | 6.25 |
| q_e0_v | 4.6173e-06 | 9.4761e-07 | 7.1199e-07 |
| q_p200_v | 4.6178e-06 | 9.4622e-07 | 7.121e-07 |
| q_m200_v | 4.6175e-06 | 9.4772e-07 | 7.1202e-07 |
| q_p1500_v | 1.8 | 1.71 | 1.89 |
| q_m1500_v | 1.8 | 1.71 | 1.89 |
| q_lock_max_v | 0.0014428 | 0.0017857 | 0.0010136 |
| q_out_min_v | 1.7961 | 1.7065 | 1.8863 |
| q_tcq_fall_ps | 212.73 | 287.25 | 157.86 |
| q_tcq_rise_ps | 176.33 | 234.5 | 135.67 |
| q_tcq_ps | 212.73 | 287.25 | 157.86 |
| dly_rise_ps | 846.76 | 1152.8 | 623.96 |
| dly_fall_ps | 184.25 | 244.73 | 143.21 |
| updn_1500_ps | 1699.2 | 1765.5 | 1653.5 |

Generated by `docs/results.py --figures` from `signoff sim signoff/slorq.toml cp bias lf pfd retime div osc --corner typical,slow,fast` on commit 14939e1 (the circuits of this commit); every figure is schematic (transistor-level SPICE with estimated wire loads).
<!-- figures: end -->

## The blocks

### Oscillator (vco, coil) — schematic, bench osc

Cross-coupled LC: an nfet_01v8_lvt pair and a PMOS pair on a 1.2 nH coil
(pi model, Q of 10 at 4.0 GHz: 2.89 Ω series, 30 fF and 400 Ω to substrate
on each side), a 4-bit binary MIM bank with NMOS switches (band code 0 is
the highest frequency) and pfet_01v8 MOS varactors on vtune. The tuning
range that the bench sweeps, 0.4 to 1.4 V, lies inside the pump's range (its
UP and DN currents within 10 % of their mid-range value from 0.20 to
1.56 V at typical). Tuning curves at typical (the plot is made by
`make plots` from the osc run at typical; schematic):

![tuning curves](docs/img/osc_tuning.png)

### Charge pump (cp) — schematic, benches cp and pfd

Current steering with an active dump node: the PMOS and NMOS mirror currents
run all the time and are steered between the output and a dump node that a
unity-gain follower (NMOS- and PMOS-input OTAs in parallel) holds at the
output's voltage, so the long-channel (L = 2 µm) mirrors stay in saturation
and the switches see no step of voltage when a pulse starts. Binary legs:
Icp = 25 µA × icp[3:0]. cal_hold holds the output near 0.9 V for band
search. After en_cp rises the pump needs tens of nanoseconds to bias
(docs/failures/loop-pump-enable-bias.md): the logic waits at least 200 ns
before it releases cal_hold.

### Phase-frequency detector (pfd) and retiming flop (retime) — schematic

Two TSPC flops, reset through a NAND and an inverter: about 218 ps of
overlap at zero phase error at typical, no dead zone at any corner (bench
pfd). The retiming flop samples the PFD's updn on the reference:
**lock_smp = 0 means that the last cycle's phase error was inside the
window** (about ±665 ps at typical, ±940 ps slow, ±460 ps fast; bench
retime); the logic inverts it and samples it later than 0.3 ns after the
reference's rising edge.

### Dividers and phase buffers (div2_cml, cml2cmos, div8_tspc) — schematic

A CML master-slave ÷2 on the tank gives I, Q, IB and QB at 2.0 GHz; four
CML-to-CMOS buffers drive 150 fF of spine each. A second CML ÷2 on the I
pair, a buffer and a TSPC ÷8 make the 125 MHz feedback. After rst_div rises
the feedback's first period can be short (7 of the ÷8's input cycles;
docs/failures/loop-divider-first-period.md): the logic does not count the
first period after the release.

### Bias and loop filter (bias, lf) — schematic

The bias block is resistor-referenced (res_high_po, Vgs over R) with a
start-up, and mirrors one current to each block. The loop filter is
third-order passive, res_high_po and cap_mim_m3_1, designed from the
oscillator's measured KVCO for a bandwidth near 2.5 MHz with b = tau2/tau3
set for peak phase margin ("Design of a Phase Locked Loop for a Low Power
Transceiver", chapter "Loop Filter"). It was designed with a planning KVCO
of 120 MHz/V (2.50 MHz and 60.8° at Icp = 200 µA; model); with the
oscillator's measured 93.1 MHz/V at lock on band 7 the model gives 1.95 MHz
and 60.1°, and pump code 10 would restore 2.42 MHz (model, `python3 -m
model.loop`). The model bench over every band and corner, with the
pump-current table, is not built yet.

## The closed loop on transistors — schematic, bench loop at typical

Run: bench `loop` at typical in the sign-off run (`.ci/run`, that is `make
test` and `signoff run signoff/slorq.toml`, on a clean clone of commit
9c67c4e, which printed the same figures to the last digit as the earlier
run on 14939e1; the lock transient plot is that run's), schematic. Every analog block is transistors
(about 480 BSIM4 devices), wired by `analog/pll_analog.spice` with its wire
loads; the reference is a 125 MHz pulse with 100 ps edges through 200 Ω;
each phase drives 150 fF. No logic acts: band code 7, pump code 8
(200 µA) and the enables are levels at the top's ports. The run starts from
vtune = 1.024 V (where band 7 crosses 4.0 GHz on the oscillator bench), the
loop filter's nodes at the same voltage and both PFD flops clear, with the
feedback leading the reference by a tenth of a period (0.8 ns) on the
divider's steady sequence, and runs 1.6 µs at a fixed 4.8 ps step.

| figure | value | definition |
|---|---|---|
| locked | 1 | final 32 reference cycles: mean frequency within 100 ppm of 32 × fref, and PFD phase error within 20 ps peak to peak |
| fosc_err_ppm | 53.028 ppm | the oscillator's mean frequency over those cycles against 4.000 GHz |
| pe_pp_ps | 13.604 ps | peak to peak of the per-cycle phase error over those cycles |
| phase_error_ps | 9.796 ps | static phase error: magnitude of the mean ref-to-fb edge offset, before any trim |
| spur_fft_dbc | -68.13 dBc | largest sideband at n × fref, n = 1..3, in the tank's spectrum (Blackman-Harris, 32 whole periods) |
| spur_dbc | -91.27 dBc | the specification's formula: pump-current harmonic × \|Zf\| × KVCO / (2 n fref), worst of n = 1..3 (n = 1 here) |
| vt_lock_v | 0.9695 V | mean vtune in lock |
| kvco_lock_mhz_v | 93.10 MHz/V | KVCO at the locked vtune (second deck, benches/loop_spur.sp, ±50 mV) |
| zf1_ohm, zf2_ohm, zf3_ohm | 298.20, 79.92, 36.03 Ω | \|Zf\| at 125, 250, 375 MHz with the oscillator's tuning input as load (same deck) |
| power_mw | 34.053 mW | mean supply power over the final cycles: every block, the bias and the four phase buffers into 150 fF |

Lock transient at typical (generated by benches/loop.py from the run's
record: vtune faint with its mean over each reference period; the PFD's
per-cycle phase error, feedback after reference positive):

![lock transient](docs/img/lock_typical.png)

After the step the phase error overshoots to about +400 ps and settles
within 2 % of the step in 1.07 µs; the overshoot is 51 % of the 0.8 ns step
(`python3 -m meas.step` on the run's record, `--step-ps 800 --t0-ns 27.5`;
schematic). The linear model with the gains measured at the same corner
(Icp 200 µA, KVCO 93.1 MHz/V at lock, this filter with 0.3 pF on vtune)
gives 1.073 µs and 20.3 %, bandwidth 1.95 MHz and 60.1° of margin (model).
The settling agrees; the overshoot does not, and the cause is not found yet
(docs/failures/loop-overshoot-against-model.md). The comparison rows
(model_agrees_settling, model_agrees_overshoot) come with the model bench.

## Notes

- Loop bench run time (the aim is under 15 minutes on one core): the
  closed-loop run simulates 1.6 µs at a fixed 4.8 ps step (333,000 time
  points, 52 a 4.0 GHz cycle); its wall time was 4257 s (71 minutes) in the
  clean-clone run of `.ci/run` on 9c67c4e, with the other benches of the
  spec check beside it at first, and 3533 to 3617 s for two runs side by
  side in development (pump codes 10 and 12). The aim is missed
  (docs/failures/loop-run-time.md). The loop bench also runs a 38 ns first
  run (the divider's start) and the 30 s second deck (KVCO and |Zf|).
- The whole sign-off run (`make test`) took 83 minutes on 8 cores in that
  run: the spec check 4280 s, then the planted fault 631 s (its loop ends
  where vtune leaves the tuning range, at 0.22 µs; locked = 0, caught by
  lock_typical). The aim of 30 minutes is missed for the loop's sake.
- Not run or not built yet, so not given: the loop at the slow and fast
  corners (presets come with the corner work), the model bench
  (bandwidth and phase margin over every band and corner), random jitter
  and phase noise (the noise budget), the logic, the bring-up code, the
  flow and the layout.
- The quadrature row with mismatch is missed: 7.30 ps at 3 σ over 30 seeds
  against 4 ps (docs/failures/quad-buffer-mismatch.md).
- For the logic that comes next: wait at least 200 ns after en_cp before
  releasing cal_hold (docs/failures/loop-pump-enable-bias.md); do not count
  the feedback's first period after rst_div rises
  (docs/failures/loop-divider-first-period.md); lock_smp is low when the
  phase error is inside the window, and moves up to 0.29 ns after the
  reference's rising edge (slow corner).
- Block figures above come from `signoff sim signoff/slorq.toml cp bias lf
  pfd retime div osc --corner typical,slow,fast` on the commit that
  carries this file's circuits (the block benches are not read by any row,
  so the sign-off run does not run them); the oscillator's rows are also
  judged in the sign-off run, with the same figures.

