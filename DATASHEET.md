# Slorq datasheet

A 4.0 GHz integer-N charge-pump PLL with four 2.0 GHz quadrature phases, hard
IP on SKY130 (sky130A), 1.8 V ±5 %, −40 to 85 °C, reference 122 to 128 MHz,
N = 32. Every analog block is a transistor-level subcircuit; the charge pump
with its bias mirrors (Magic, `layout/cp.tcl`) and the oscillator
(`layout/vco.tcl`; the coil stays a pi model outside the cell) are also
drawn, and their extractions are what every bench of signoff/slorq.toml
that holds them simulates. The logic (SystemVerilog), its register map,
real-number models of the analog blocks, a characteriser that feeds the
loop model from block simulations at each corner, the noise budget, the C
bring-up code and the logic's OpenROAD flow are built, and the closed loop
runs on transistors at typical, slow and fast.

The last whole run is the whole run of c68be00, `.ci/run` on a clean
clone, 2026-12-22 (its times and verdicts: "Run times and what was not
run"); the figures of the sections not rewritten since are of the whole
run of 12a11ab, as each says. Every figure below names the run that made it and is tagged
**schematic** (transistor-level SPICE of the blocks on the kit's devices,
with junction areas and estimated wire loads between blocks), **extracted
layout (pump, oscillator), schematic (other blocks)** (the same, with the
drawn pump's and the drawn oscillator's capacitance extractions in place
of their schematics: the loop bench of the whole run of 12a11ab),
**extracted layout (oscillator), schematic (other blocks)** (the osc and
quad benches of that run), **extracted layout (pump), schematic (other
blocks)** (runs that hold the pump and not the oscillator, or runs made
before the oscillator was drawn: each says which), **extracted layout**
(one drawn block alone, signoff/cp.toml or signoff/vco.toml), **model**
(the linear loop model, the real-number SystemVerilog models, or the logic
on them; since 12a11ab from block runs on both extractions) or
**estimate** (the noise budget: ngspice's devices are silent in transient,
so random jitter and phase noise are estimates from simulated
sensitivities and device noise; the jitter of a noiseless transient is
never random jitter).

## Figures of the last runs

The specification's rows, with their limits, are in the README's table of
results. This table holds every figure that a bench printed, at each corner
(typical: tt, 1.80 V, 27 °C; slow: ss, 1.71 V, 85 °C, resistors and
capacitors high; fast: ff, 1.89 V, −40 °C, low), from the runs named under
it; the loop bench's are also in its own section, with the earlier runs.

<!-- figures: begin -->
**bringup** (bench `bringup`; model: the C bring-up code under Verilator on the logic and the real-number models)

| figure | typical | slow | fast |
|---|---|---|---|
| band_125 | 6 |  |  |
| pump_code_125 | 11 |  |  |
| lock_time_125_us | 6.64 |  |  |
| band_122 | 8 |  |  |
| pump_code_122 | 10 |  |  |
| lock_time_122_us | 7.3607 |  |  |
| band_128 | 4 |  |  |
| pump_code_128 | 10 |  |  |
| lock_time_128_us | 6.1719 |  |  |
| band_b0 | 0 |  |  |
| pump_code_b0 | 9 |  |  |
| lock_time_b0_us | 6.1969 |  |  |
| band_b15 | 15 |  |  |
| pump_code_b15 | 15 |  |  |
| lock_time_b15_us | 5.7093 |  |  |
| cal_dir_high | 1 |  |  |
| band_high | 0 |  |  |
| cal_dir_high_135p9 | 1 |  |  |
| band_high_135p9 | 0 |  |  |
| cal_dir_low | 0 |  |  |
| band_low | 15 |  |  |
| cal_dir_low_112p9 | 0 |  |  |
| band_low_112p9 | 15 |  |  |
| band_127 | 5 |  |  |
| relock_time_us | 5.1732 |  |  |
| lock_fail_time_us | 71.912 |  |  |
| lock_fail_acq_timeouts | 3 |  |  |
| ssc_depth_ppm_125 | 4900 |  |  |
| ssc_fmod_khz_125 | 31.502 |  |  |
| ssc_centre_ppm_122 | 2450 |  |  |
| model_warnings | 5 |  |  |
| hold_max_us | 7.328 |  |  |
| sim_time_us | 313.47 |  |  |
| cases | 15 |  |  |
| failures | 0 |  |  |

**flow** (bench `flow`; the logic's gates after the stock OpenROAD flow, timed in OpenSTA)

| figure | typical | slow | fast |
|---|---|---|---|
| period_ns | 15.625 |  |  |
| derate_pct | 5 |  |  |
| setup_slack_slow_ns | 0.3698 |  |  |
| hold_slack_slow_ns | 0.4649 |  |  |
| setup_slack_fast_ns | 2.7665 |  |  |
| hold_slack_fast_ns | 0.1181 |  |  |
| route_violations | 0 |  |  |
| cell_count | 5600 |  |  |
| area_um2 | 59169 |  |  |
| utilisation_pct | 24.327 |  |  |

**logic** (bench `logic`; model: the logic on the real-number models)

| figure | typical | slow | fast |
|---|---|---|---|
| lock_time_122_us | 7.622 |  |  |
| band_122 | 8 |  |  |
| release_err_122_ns | -0.0161 |  |  |
| vtune_122_v | 0.7239 |  |  |
| lock_time_125_us | 6.735 |  |  |
| band_125 | 6 |  |  |
| release_err_125_ns | 0.0251 |  |  |
| vtune_125_v | 0.8985 |  |  |
| lock_time_128_us | 6.124 |  |  |
| band_128 | 4 |  |  |
| release_err_128_ns | 0.1357 |  |  |
| vtune_128_v | 0.9403 |  |  |
| lock_time_b0_us | 6.1959 |  |  |
| band_b0 | 0 |  |  |
| release_err_b0_ns | 0.1168 |  |  |
| vtune_b0_v | 0.9046 |  |  |
| lock_time_b15_us | 5.7083 |  |  |
| band_b15 | 15 |  |  |
| release_err_b15_ns | 0.4029 |  |  |
| vtune_b15_v | 1.0119 |  |  |
| cal_fail_high | 1 |  |  |
| cal_fail_high_135p9 | 1 |  |  |
| cal_fail_high_136p1 | 1 |  |  |
| cal_fail_high_135p1 | 1 |  |  |
| cal_fail_low | 1 |  |  |
| cal_fail_low_112p9 | 1 |  |  |
| cal_fail_low_113p5 | 1 |  |  |
| relock_time_us | 4.8189 |  |  |
| band_127 | 5 |  |  |
| lol_count_before_enable_low | 1 |  |  |
| lock_time_ovr_us | 3.824 |  |  |
| release_err_timeout_ns | 3.7802 |  |  |
| lock_time_timeout_us | 3.184 |  |  |
| lock_after_5_samples | 5 |  |  |
| loss_after_3_samples | 3 |  |  |
| lock_after_63_samples | 63 |  |  |
| loss_after_1_samples | 1 |  |  |
| lock_time_n63_us | 7.8679 |  |  |
| band_n63 | 8 |  |  |
| release_err_n63_ns | -0.0337 |  |  |
| vtune_n63_v | 0.7239 |  |  |
| lock_fail_time_us | 66.479 |  |  |
| lock_fail_acq_timeouts | 3 |  |  |
| slip_checks | 17 |  |  |
| count_settle_min_ns | 100.01 |  |  |
| count_cycles_max | 128 |  |  |
| count_tests | 103 |  |  |
| count_full_tests | 6 |  |  |
| model_errors | 0 |  |  |
| model_warnings | 6 |  |  |
| cases | 23 |  |  |
| failures | 0 |  |  |

**loop** (bench `loop`; extracted layout (pump, oscillator), schematic (other blocks))

| figure | typical | slow | fast |
|---|---|---|---|
| preset_band | 6 | 3 | 9 |
| preset_icp | 11 | 10 | 12 |
| preset_vt0_v | 0.8985 | 0.6741 | 0.82 |
| preset_kvco_mhz_v | 74.846 | 79.847 | 68.916 |
| preset_bw_mhz | 2.6808 | 2.5625 | 2.7326 |
| preset_pm_deg | 59.507 | 59.468 | 57.666 |
| preset_tstop_us | 1.4111 | 1.6534 | 1.1871 |
| model_settle_us | 0.96259 | 1.1645 | 0.77594 |
| model_overshoot_pct | 18.377 | 16.896 | 21.523 |
| locked | 1 | 1 | 1 |
| phase_error_ps | 13.168 | 16.758 | 14.06 |
| pe_pp_ps | 3.6765 | 3.868 | 4.0378 |
| fosc_err_ppm | 14.412 | 15.296 | 15.323 |
| spur_fft_dbc | -81.956 | -78.095 | -83.019 |
| spur_fft_k1_dbc | -81.956 | -78.095 | -84.101 |
| spur_fft_k2_dbc | -85.213 | -83.552 | -83.348 |
| spur_fft_k3_dbc | -85.729 | -85.511 | -83.019 |
| spur_phase_dbc | -83.411 | -78.871 | -84.585 |
| power_mw | 37.846 | 30.343 | 47.312 |
| charge_balance_pct | 0.00012502 | 0.00013506 | 0.00010389 |
| charge_probe_pc | 0.049614 | 0.013627 | 0.11612 |
| charge_filter_pc | 0.049614 | 0.013626 | 0.11612 |
| charge_swing_pc | 2.4367 | 2.158 | 3.2462 |
| charge_vco_pc | 0.017427 | 0.0044974 | 0.093315 |
| step_first_ps | 789.7 | 790.09 | 790.87 |
| pump_gain_ua | 323.45 | 250.48 | 434.15 |
| pump_offset_fc | -6.3067 | 1.9462 | -7.2977 |
| pump_gain_small_ua | 348.27 | 277.78 | 452.84 |
| model_icp_ua | 344.99 | 265.99 | 450.52 |
| model_icp_dc_ua | 334.09 | 257.35 | 442.82 |
| settle_us | 0.8497 | 1.0142 | 0.74176 |
| overshoot_pct | 15.949 | 15.149 | 20.415 |
| model_rec_settle_us | 0.90893 | 1.0492 | 0.77192 |
| model_rec_overshoot_pct | 17.916 | 16.195 | 21.47 |
| settle_err_pct | 6.9714 | 3.4553 | 4.0669 |
| overshoot_err_pct | 12.335 | 6.9021 | 5.1699 |
| gain_est_ratio | 1.0733 | 1.0608 | 0.99897 |
| step_fit_rms_pct | 0.34395 | 0.39337 | 0.363 |
| bw_est_mhz | 2.8776 | 2.7179 | 2.7299 |
| model_bw_mhz | 2.6808 | 2.5625 | 2.7326 |
| spur_dbc | -80.949 | -77.419 | -85.38 |
| spur_k1_dbc | -80.949 | -77.419 | -85.38 |
| spur_k2_dbc | -94.528 | -89.933 | -96.998 |
| spur_k3_dbc | -105.26 | -98.014 | -108.55 |
| vt_lock_v | 0.88309 | 0.66048 | 0.79751 |
| kvco_lock_mhz_v | 74.5 | 75.9 | 69.7 |
| zf1_ohm | 720.39 | 610.75 | 789.43 |
| zf2_ohm | 263.45 | 204.68 | 317.13 |
| zf3_ohm | 131.47 | 98.558 | 166.05 |
| tstop_us | 1.4251 | 1.6676 | 1.2015 |
| t_step_ns | 14.014 | 14.191 | 14.361 |
| step_ref_leads | 1 | 1 | 1 |
| vt0_v | 0.88397 | 0.66292 | 0.79809 |
| vt0_preset_v | 0.8985 | 0.6741 | 0.82 |
| vt0_runs | 2 | 2 | 2 |
| start_fosc_err_ppm | -3.2897 | 10.182 | 3.8657 |
| settle_deck_fosc_err_ppm | 98.233 | 223.18 | 9.2937 |
| fb_first_period_ns | 7.9981 | 7.9964 | 7.9981 |
| fb_first_shift_ps | 0.071674 | 0.026829 | 0.06142 |
| sim_time_us | 1.4251 | 1.6676 | 1.2015 |

**model** (bench `model`; model: the loop model and the logic on the real-number models, from the corner's block runs (the pump's and the oscillator's extractions, the other blocks' schematics))

| figure | typical | slow | fast |
|---|---|---|---|
| iref_cp_ua | 20.329 | 17.338 | 24.623 |
| iref_vco_ua | 101.49 | 86.646 | 123.05 |
| icp_c01_ua | 30.503 | 25.884 | 37.029 |
| icp_c08_ua | 243.03 | 205.93 | 295.26 |
| icp_c15_ua | 455.52 | 385.93 | 553.49 |
| mismatch_max_pct | 0.10458 | 0.17879 | 0.23846 |
| v_hold_v | 0.90583 | 0.86116 | 0.95022 |
| c_load_pf | 0.96123 | 0.9282 | 0.99501 |
| reset_pulse_ps | 302.06 | 399.41 | 240.78 |
| window_ps | 609.38 | 843.75 | 480.47 |
| vco_settle_ns | 11.129 | 11.267 | 28.453 |
| vco_settle_en_ns | 11.129 | 11.267 | 28.453 |
| vco_settle_band_ns | 4.0202 | 4.3356 | 0 |
| vco_start_ns | 3.5 | 5.5 | 2.5 |
| osc_window_ns | 10 | 10.5 | 10 |
| osc_start_max_ns | 1.6031 | 3.1197 | 1.005 |
| tune_fz_mhz | 42.216 | 33.269 | 54.446 |
| tune_fp_mhz | 30.708 | 25.158 | 37.858 |
| cp_v_lo_v | 0.2 | 0.2 | 0.2 |
| cp_v_hi_v | 1.57 | 1.47 | 1.6 |
| gain_c08_ua | 252.21 | 213.54 | 301.26 |
| gain_c15_ua | 468.77 | 395.48 | 560.93 |
| gain_share_min | 0.94902 | 0.74755 | 0.93395 |
| gain_share_max | 1.0456 | 1.0629 | 1.0287 |
| c_out_pf | 0.25508 | 0.27387 | 0.23872 |
| bw_min_mhz | 2.2779 | 1.6211 | 2.5202 |
| bw_max_mhz | 3.1538 | 3.0876 | 3.1479 |
| pm_min_deg | 56.625 | 56.737 | 55.048 |
| bw_min_band | 8 | 5 | 11 |
| bw_min_vtune_v | 0.78 | 1.4 | 0.94 |
| bw_min_kvco_mhz_v | 63.36 | 63.749 | 63.538 |
| bw_min_icp_ua | 345.37 | 211.12 | 449.42 |
| bw_min_icp_dc_ua | 334.09 | 257.35 | 442.82 |
| bw_max_band | 6 | 3 | 9 |
| bw_max_vtune_v | 0.42 | 1.04 | 0.56 |
| bw_max_kvco_mhz_v | 92.355 | 96.897 | 81.282 |
| bw_max_icp_ua | 328.93 | 264.48 | 440.74 |
| bw_max_icp_dc_ua | 334.09 | 257.35 | 442.82 |
| pm_min_band | 6 | 3 | 8 |
| pm_min_vtune_v | 0.4 | 0.4 | 0.4 |
| pm_min_kvco_mhz_v | 92.704 | 100.59 | 78.574 |
| pm_min_icp_ua | 327.51 | 254.02 | 391.45 |
| pm_min_icp_dc_ua | 334.09 | 257.35 | 405.93 |
| model_points | 241 | 204 | 281 |
| lock_time_122_us | 7.6056 | 7.8679 | 7.9006 |
| lock_time_125_us | 6.639 | 5.407 | 5.743 |
| lock_time_128_us | 6.124 | 5.4678 | 6.7178 |
| lock_time_us | 7.6056 | 7.8679 | 7.9006 |
| band_125 | 6 | 3 | 9 |
| icp_125 | 11 | 10 | 12 |

**noise** (bench `noise`; estimate: a noise budget from the device noise and sensitivities of the pump's and the oscillator's extractions and the other blocks' schematics)

| figure | typical | slow | fast |
|---|---|---|---|
| rj_ps |  | 0.48063 |  |
| rj_cp_ps |  | 0.21603 |  |
| rj_bias_ps |  | 0.3618 |  |
| rj_lf_ps |  | 0.06194 |  |
| rj_vco_ps |  | 0.18528 |  |
| rj_ref_ps |  | 0.06128 |  |
| rj_div_ps |  | 0.1073 |  |
| rj_st_divq_ps |  | 0.0074313 |  |
| rj_st_buf_out_ps |  | 0.085142 |  |
| rj_st_divf_ps |  | 0.021626 |  |
| rj_st_buf_fb_ps |  | 0.036155 |  |
| rj_st_tspc1_ps |  | 0.022143 |  |
| rj_st_tspc2_ps |  | 0.025451 |  |
| rj_st_tspc3_ps |  | 0.021197 |  |
| rj_st_phsel_ps |  | 0.02908 |  |
| rj_frac_ps |  | 0.65682 |  |
| rj_frac_cp_ps |  | 0.21539 |  |
| rj_frac_bias_ps |  | 0.36086 |  |
| rj_frac_lf_ps |  | 0.061791 |  |
| rj_frac_vco_ps |  | 0.18467 |  |
| rj_frac_ref_ps |  | 0.061095 |  |
| rj_frac_div_ps |  | 0.10333 |  |
| rj_frac_dsm_ps |  | 0.44903 |  |
| rj_frac_phsel_ps |  | 0.029118 |  |
| rj_frac_st_divq_ps |  | 0.0074382 |  |
| rj_frac_st_buf_out_ps |  | 0.085142 |  |
| rj_frac_st_divf_ps |  | 0.021661 |  |
| rj_frac_st_buf_fb_ps |  | 0.036207 |  |
| rj_frac_st_tspc1_ps |  | 0.02218 |  |
| rj_frac_st_tspc2_ps |  | 0.025492 |  |
| rj_frac_st_tspc3_ps |  | 0.021228 |  |
| rj_frac_st_phsel_ps |  | 0.029118 |  |
| pn_10khz_dbc_hz |  | -110.74 |  |
| pn_100khz_dbc_hz |  | -115 |  |
| pn_1mhz_dbc_hz |  | -111.19 |  |
| pn_10mhz_dbc_hz |  | -132.62 |  |
| pn_40mhz_dbc_hz |  | -140.85 |  |
| vco_free_pn_1mhz_dbc_hz |  | -110.2 |  |
| gamma_rms |  | 0.46115 |  |
| gamma_dc |  | 0.096641 |  |
| band |  | 3 |  |
| icp_code |  | 10 |  |
| vt0_v |  | 0.67405 |  |
| kvco_mhz_v |  | 79.847 |  |
| icp_ua |  | 265.99 |  |
| bw_mhz |  | 2.5625 |  |
| pfd_on_share |  | 0.049931 |  |
| f_isf_ghz |  | 4.0053 |  |
| vco_dfdi_mhz_ua |  | -0.87542 |  |
| vco_dfdi_isf_mhz_ua |  | -0.74099 |  |
| vco_flicker_scale |  | 1.3958 |  |
| vco_amp_v |  | 0.58045 |  |
| div_tank_mean_v |  | 0.97889 |  |
| div_tank_peak_v |  | 0.5829 |  |
| iref_vco_ua |  | 86.507 |  |
| iref_cml_ua |  | 43.254 |  |
| iref_cp_ua |  | 17.301 |  |
| st_divq_gain |  | 0.0016672 |  |
| st_buf_out_gain |  | 0.54148 |  |
| st_divf_gain |  | 0.0017869 |  |
| st_buf_fb_gain |  | 0.6361 |  |
| st_tspc1_gain |  | 0.00035702 |  |
| st_tspc2_gain |  | 0.00035881 |  |
| st_tspc3_gain |  | 0.00025775 |  |
| st_phsel_gain |  | 1.3981 |  |
| st_divq_slope_v_ns |  | 22.517 |  |
| st_buf_out_slope_v_ns |  | 7.1174 |  |
| st_divf_slope_v_ns |  | 5.566 |  |
| st_buf_fb_slope_v_ns |  | 8.3984 |  |
| st_tspc1_slope_v_ns |  | 14.161 |  |
| st_tspc2_slope_v_ns |  | 11.96 |  |
| st_tspc3_slope_v_ns |  | 13.356 |  |
| st_phsel_slope_v_ns |  | 7.1174 |  |

**osc** (bench `osc`; extracted layout (oscillator), schematic (other blocks))

| figure | typical | slow | fast |
|---|---|---|---|
| i_vco_ma | 3.7116 | 3.158 | 4.4201 |
| i_ref_vco_ua | 101.49 | 86.646 | 123.05 |
| vamp_min_v | 0.56483 | 0.42783 | 0.71151 |
| vcm_min_v | 1.0039 | 0.95239 | 1.0307 |
| vcm_max_v | 1.0409 | 0.98794 | 1.0775 |
| vt_ripple_mv | 96.273 | 74.253 | 123.64 |
| vdev_max_v | 1.8089 | 1.7152 | 1.9066 |
| vdev_core_v | 1.7611 | 1.6239 | 1.8982 |
| vdev_var_v | 1.4229 | 1.3832 | 1.5236 |
| vdev_bank_v | 1.8089 | 1.7152 | 1.9066 |
| vdev_bank_gs_v | 1.8089 | 1.7152 | 1.9066 |
| vdev_bank_gd_v | 1.8067 | 1.7152 | 1.9027 |
| vdev_bank_gb_v | 1.8089 | 1.7152 | 1.9066 |
| vdev_bank_ds_v | 1.8039 | 1.7123 | 1.8959 |
| vdev_bank_db_v | 1.8039 | 1.7123 | 1.8959 |
| vdev_core_gs_v | 1.5018 | 1.384 | 1.6648 |
| vdev_core_gd_v | 1.4583 | 1.2913 | 1.6549 |
| vdev_core_gb_v | 1.7611 | 1.6239 | 1.8982 |
| vdev_core_ds_v | 1.5018 | 1.384 | 1.6648 |
| vdev_core_db_v | 1.7611 | 1.6239 | 1.8982 |
| vdev_tail_gs_v | 1.8006 | 1.7105 | 1.8908 |
| vdev_tail_gd_v | 1.7974 | 1.7065 | 1.8887 |
| vdev_tail_gb_v | 1.8006 | 1.7105 | 1.8908 |
| vdev_tail_ds_v | 0.75131 | 0.73658 | 0.77797 |
| vdev_tail_db_v | 0.75542 | 0.74125 | 0.78084 |
| vdev_var_gs_v | 1.3275 | 1.2475 | 1.4111 |
| vdev_var_gd_v | 1.3275 | 1.2475 | 1.4111 |
| vdev_var_gb_v | 1.4229 | 1.3832 | 1.5236 |
| vdev_var_ds_v | 0 | 0 | 0 |
| vdev_var_db_v | 0.35407 | 0.32463 | 0.36129 |
| vdev_ben_gs_v | 0.85934 | 0.82166 | 0.89862 |
| vdev_ben_gd_v | 0.84067 | 0.78645 | 0.88819 |
| vdev_ben_gb_v | 1.8006 | 1.7105 | 1.8908 |
| vdev_ben_ds_v | 0.026005 | 0.045323 | 0.013888 |
| vdev_ben_db_v | 0.98089 | 0.94256 | 1.0205 |
| vdev_tail_v | 1.8006 | 1.7105 | 1.8908 |
| vdev_ben_v | 1.8006 | 1.7105 | 1.8908 |
| vamp_min_band | 15 | 15 | 15 |
| vamp_min_vtune_v | 0.4 | 0.4 | 0.4 |
| i_vtune_max_ua | 0.24145 | 0.11864 | 0.45351 |
| i_vtune_wide_max_ua | 0.24145 | 0.11887 | 0.46063 |
| vdev_var_wide_v | 1.8291 | 1.7262 | 1.9352 |
| vdev_var_wide_gs_v | 1.7336 | 1.6452 | 1.8221 |
| vdev_var_wide_gd_v | 1.7336 | 1.6452 | 1.8221 |
| vdev_var_wide_gb_v | 1.8291 | 1.7262 | 1.9352 |
| vdev_var_wide_ds_v | 0 | 0 | 0 |
| vdev_var_wide_db_v | 0.37966 | 0.3355 | 0.43241 |
| vdev_wide_max_v | 1.8291 | 1.7262 | 1.9352 |
| vamp_wide_min_v | 0.55836 | 0.41447 | 0.70809 |
| vamp_wide_min_band | 15 | 15 | 15 |
| vamp_wide_min_vtune_v | 0 | 0 | 0 |
| i_vtune_off_max_ua | 6.0924e-10 | 4.925e-10 | 2.6559e-09 |
| settle_en_0p1pct_ns | 9.7706 | 10.175 | 22.646 |
| settle_en_0p01pct_ns | 120.27 | 111.16 | 127.52 |
| settle_b7b8_0p1pct_ns | 7.1048 | 16.26 | 3.9764 |
| settle_b7b8_0p01pct_ns | 43.095 | 49.315 | 34.62 |
| settle_b7b3_0p1pct_ns | 2.0082 | 2.0829 | 1.9594 |
| settle_b7b3_0p01pct_ns | 44.017 | 48.586 | 36.961 |
| f_lo_ghz | 3.6175 | 3.4667 | 3.7597 |
| f_hi_ghz | 4.3446 | 4.2334 | 4.449 |
| range_margin_pct | 6.0696 | 3.3542 | 3.6949 |
| range_margin_end | 1 | 1 | 0 |
| overlap_min_pct | 44.565 | 38.171 | 47.638 |
| worst_pair_band | 12 | 12 | 8 |
| kvco_b00_mhz_v | 97.91 | 96.6 | 96.58 |
| fmin_b00_ghz | 4.2467 | 4.1368 | 4.3524 |
| fmax_b00_ghz | 4.3446 | 4.2334 | 4.449 |
| kvco_b01_mhz_v | 94.59 | 93.26 | 93.33 |
| fmin_b01_ghz | 4.1948 | 4.0817 | 4.3036 |
| fmax_b01_ghz | 4.2894 | 4.1749 | 4.3969 |
| kvco_b02_mhz_v | 91.61 | 90.14 | 90.53 |
| fmin_b02_ghz | 4.1449 | 4.0283 | 4.2569 |
| fmax_b02_ghz | 4.2365 | 4.1184 | 4.3474 |
| kvco_b03_mhz_v | 88.64 | 87.11 | 87.64 |
| fmin_b03_ghz | 4.0967 | 3.9769 | 4.2116 |
| fmax_b03_ghz | 4.1853 | 4.064 | 4.2992 |
| kvco_b04_mhz_v | 85.92 | 84.19 | 85.1 |
| fmin_b04_ghz | 4.05 | 3.9274 | 4.1677 |
| fmax_b04_ghz | 4.136 | 4.0116 | 4.2528 |
| kvco_b05_mhz_v | 83.21 | 81.33 | 82.45 |
| fmin_b05_ghz | 4.0042 | 3.8786 | 4.1245 |
| fmax_b05_ghz | 4.0875 | 3.9599 | 4.207 |
| kvco_b06_mhz_v | 80.75 | 78.79 | 80.19 |
| fmin_b06_ghz | 3.9606 | 3.8318 | 4.0837 |
| fmax_b06_ghz | 4.0413 | 3.9106 | 4.1639 |
| kvco_b07_mhz_v | 78.35 | 76.15 | 77.83 |
| fmin_b07_ghz | 3.9178 | 3.7862 | 4.0434 |
| fmax_b07_ghz | 3.9962 | 3.8623 | 4.1212 |
| kvco_b08_mhz_v | 76.16 | 73.9 | 75.83 |
| fmin_b08_ghz | 3.8786 | 3.7447 | 4.0063 |
| fmax_b08_ghz | 3.9547 | 3.8186 | 4.0821 |
| kvco_b09_mhz_v | 73.94 | 71.55 | 73.66 |
| fmin_b09_ghz | 3.8377 | 3.7012 | 3.9677 |
| fmax_b09_ghz | 3.9116 | 3.7727 | 4.0414 |
| kvco_b10_mhz_v | 71.93 | 69.35 | 71.77 |
| fmin_b10_ghz | 3.7984 | 3.6591 | 3.9308 |
| fmax_b10_ghz | 3.8703 | 3.7285 | 4.0025 |
| kvco_b11_mhz_v | 69.9 | 67.19 | 69.82 |
| fmin_b11_ghz | 3.7601 | 3.6183 | 3.8946 |
| fmax_b11_ghz | 3.83 | 3.6855 | 3.9644 |
| kvco_b12_mhz_v | 68.05 | 65.17 | 68.12 |
| fmin_b12_ghz | 3.7236 | 3.5797 | 3.8601 |
| fmax_b12_ghz | 3.7917 | 3.6449 | 3.9282 |
| kvco_b13_mhz_v | 66.15 | 63.19 | 66.3 |
| fmin_b13_ghz | 3.687 | 3.5407 | 3.8254 |
| fmax_b13_ghz | 3.7531 | 3.6039 | 3.8917 |
| kvco_b14_mhz_v | 64.5 | 61.35 | 64.74 |
| fmin_b14_ghz | 3.6519 | 3.5034 | 3.7924 |
| fmax_b14_ghz | 3.7164 | 3.5648 | 3.8571 |
| kvco_b15_mhz_v | 62.79 | 59.5 | 63.08 |
| fmin_b15_ghz | 3.6175 | 3.4667 | 3.7597 |
| fmax_b15_ghz | 3.6803 | 3.5262 | 3.8228 |
| vt4g_b06_v | 0.89846 |  |  |
| kvco4g_b06_mhz_v | 71.32 |  |  |
| kratio_b04 | 1.1788 | 1.1508 |  |
| kratio_b05 | 1.1992 | 1.1764 |  |
| kratio_b06 | 1.217 | 1 | 1 |
| kratio_b07 | 1.2362 |  | 1.1241 |
| kratio_b08 | 1.1933 |  | 1.1347 |
| kratio_b09 | 1 |  | 1.1476 |
| kratio_max | 1.2362 | 1.1764 | 1.1737 |
| monotonic | 1 | 1 | 1 |
| vt4g_b03_v |  | 0.67253 |  |
| kvco4g_b03_mhz_v |  | 84.76 |  |
| vt4g_b04_v |  | 1.2565 |  |
| kvco4g_b04_mhz_v |  | 80.92 |  |
| kratio_b01 |  | 1 |  |
| kratio_b02 |  | 1.1058 |  |
| kratio_b03 |  | 1.1458 |  |
| vt4g_b09_v |  |  | 0.82314 |
| kvco4g_b09_mhz_v |  |  | 71.04 |
| vt4g_b10_v |  |  | 1.3652 |
| kvco4g_b10_mhz_v |  |  | 72.32 |
| kratio_b10 |  |  | 1.1601 |
| kratio_b11 |  |  | 1.1737 |
| kratio_b12 |  |  | 1.0904 |

**quad** (bench `quad`; extracted layout (oscillator), schematic (other blocks))

| figure | typical | slow | fast |
|---|---|---|---|
| vgs_div2_v | 1.4925 | 1.4513 | 1.5186 |
| vgd_div2_v | 1.4925 | 1.4513 | 1.5186 |
| vgb_div2_v | 1.7848 | 1.6744 | 1.8998 |
| vds_div2_v | 1.1616 | 1.1531 | 1.0921 |
| vgs_buf_v | 1.8085 | 1.7211 | 1.8985 |
| vgd_buf_v | 1.8084 | 1.7209 | 1.8985 |
| vgb_buf_v | 1.8085 | 1.7211 | 1.8998 |
| vds_buf_v | 1.8378 | 1.7483 | 1.93 |
| vgs_div8_v | 1.9192 | 1.822 | 2.0203 |
| vgd_div8_v | 2.0477 | 1.9455 | 2.1444 |
| vgb_div8_v | 1.981 | 1.8831 | 2.0723 |
| vds_div8_v | 2.0101 | 1.8972 | 2.1254 |
| vgs_phsel_v | 1.9009 | 1.8077 | 1.9919 |
| vgd_phsel_v | 1.9263 | 1.8315 | 2.0209 |
| vgb_phsel_v | 1.9009 | 1.8077 | 1.9919 |
| vds_phsel_v | 1.9316 | 1.8332 | 2.0269 |
| spacing_err_ps | 0.3573 | 0.23023 | 0.47837 |
| quad_period_ps | 505.07 | 498.82 | 509.82 |

**reset** (bench `reset`; model: the logic alone in Icarus)

| figure | typical | slow | fast |
|---|---|---|---|
| unknown_bits | 0 |  |  |
| bits_checked | 54 |  |  |

**ssc** (bench `ssc`; model: the logic in the spread-spectrum mode on the real-number models, from the corner's block runs (the pump's and the oscillator's extractions, the other blocks' schematics, the phase-switching stage's bench))

| figure | typical | slow | fast |
|---|---|---|---|
| phsel_step0_ps | 125.09 | 125.19 | 124.96 |
| phsel_step1_ps | 124.9 | 124.79 | 125.03 |
| phsel_step2_ps | 125.1 | 125.21 | 124.97 |
| phsel_step3_ps | 124.92 | 124.81 | 125.04 |
| i_phsel_ma | 1.194 | 1.1237 | 1.2426 |
| vgs_phsel_v | 1.9443 | 1.8431 | 2.0406 |
| vgd_phsel_v | 1.946 | 1.8448 | 2.0413 |
| vgb_phsel_v | 1.9443 | 1.8431 | 2.0406 |
| vds_phsel_v | 1.9465 | 1.8572 | 2.0428 |
| phsel_step_spread_ps | 0.19681 | 0.41733 | 0.075275 |
| phsel_delay_ps | 44.498 | 53.11 | 34.275 |
| phsel_glitches | 0 | 0 | 0 |
| phsel_period_bad | 0 | 0 | 0 |
| phsel_select_bad | 0 | 0 | 0 |
| phsel_fi_bad | 0 | 0 | 0 |
| phsel_periods | 66 | 66 | 66 |
| phsel_period_err_ps | 9.9038 | 13.513 | 11.913 |
| phsel_tosc_ps | 250 | 250 | 250 |
| phsel_from_bench | 1 | 1 | 1 |
| depth_min_ppm | 4897.8 | 4899.5 | 4899.1 |
| depth_max_ppm | 4904.4 | 4900.3 | 4909.6 |
| fmod_min_khz | 30.747 | 30.744 | 30.745 |
| fmod_max_khz | 32.258 | 32.257 | 32.259 |
| lol_events | 0 | 0 | 0 |
| vtune_margin_v | 0.080591 | 0.022977 | 0.008126 |
| tracking_err_ps | 64.83 | 165.71 | 30.827 |
| tracking_settled_err_ps | 12.849 | 18.649 | 9.1583 |
| depth_on_122_ppm | 4897.8 | 4899.5 | 4899.1 |
| fmod_on_122_khz | 30.747 | 30.744 | 30.745 |
| lol_events_on_122 | 0 | 0 | 0 |
| vtune_margin_on_122_v | 0.080591 | 0.07997 | 0.31776 |
| vtune_min_on_122_v | 1.0277 | 1.0611 | 0.71776 |
| vtune_max_on_122_v | 1.3194 | 1.32 | 1.0711 |
| static_err_on_122_ps | 1.3343 | 3.0824 | 0.065314 |
| tracking_err_on_122_ps | 64.83 | 165.71 | 13.412 |
| tracking_settled_err_on_122_ps | 10.758 | 16.791 | 8.3464 |
| pe_pp_on_122_ps | 114.37 | 253.22 | 37.527 |
| lock_time_on_122_us | 6.3433 | 6.1793 | 7.7367 |
| band_on_122 | 9 | 6 | 12 |
| icp_on_122 | 12 | 11 | 13 |
| depth_on_125_ppm | 4904.4 | 4899.6 | 4902.3 |
| fmod_on_125_khz | 31.502 | 31.503 | 31.498 |
| lol_events_on_125 | 0 | 0 | 0 |
| vtune_margin_on_125_v | 0.20698 | 0.022977 | 0.008126 |
| vtune_min_on_125_v | 0.60698 | 0.42298 | 1.0621 |
| vtune_max_on_125_v | 0.91586 | 0.68695 | 1.3919 |
| static_err_on_125_ps | 0.34793 | -0.37198 | 0.30017 |
| tracking_err_on_125_ps | 52.026 | 152.79 | 8.7949 |
| tracking_settled_err_on_125_ps | 12.123 | 16.719 | 8.7864 |
| pe_pp_on_125_ps | 93.568 | 225.85 | 31.75 |
| lock_time_on_125_us | 6.431 | 5.647 | 6.271 |
| band_on_125 | 6 | 3 | 10 |
| icp_on_125 | 11 | 10 | 12 |
| depth_on_128_ppm | 4901.6 | 4900.3 | 4909.6 |
| fmod_on_128_khz | 32.258 | 32.257 | 32.259 |
| lol_events_on_128 | 0 | 0 | 0 |
| vtune_margin_on_128_v | 0.27112 | 0.25023 | 0.30179 |
| vtune_min_on_128_v | 0.67112 | 0.92154 | 0.77808 |
| vtune_max_on_128_v | 0.95829 | 1.1498 | 1.0982 |
| static_err_on_128_ps | 0.39475 | 2.0763 | 0.12236 |
| tracking_err_on_128_ps | 46.979 | 100.78 | 8.7746 |
| tracking_settled_err_on_128_ps | 12.462 | 15.662 | 8.7217 |
| pe_pp_on_128_ps | 84.34 | 154.07 | 21.207 |
| lock_time_on_128_us | 6.5771 | 5.624 | 6.8115 |
| band_on_128 | 4 | 2 | 7 |
| icp_on_128 | 10 | 9 | 11 |
| depth_refspread_122_ppm | 5000.8 | 5000.5 | 4999.9 |
| fmod_refspread_122_khz | 32.999 | 32.998 | 32.999 |
| lol_events_refspread_122 | 0 | 0 | 0 |
| vtune_margin_refspread_122_v | 0.099754 | 0.066917 | 0.33565 |
| vtune_min_refspread_122_v | 1.0439 | 0.46692 | 0.73565 |
| vtune_max_refspread_122_v | 1.3002 | 0.72681 | 1.0416 |
| static_err_refspread_122_ps | 0.65335 | -1.3798 | 0.41216 |
| tracking_err_refspread_122_ps | 49.442 | 143.1 | 23.888 |
| tracking_settled_err_refspread_122_ps | 11.355 | 18.649 | 8.9919 |
| pe_pp_refspread_122_ps | 93.665 | 210.28 | 48.624 |
| lock_time_refspread_122_us | 6.7448 | 5.8412 | 7.813 |
| band_refspread_122 | 9 | 5 | 12 |
| icp_refspread_122 | 12 | 10 | 13 |
| depth_refspread_125_ppm | 4999.6 | 5000.2 | 4993.7 |
| fmod_refspread_125_khz | 33 | 33 | 33 |
| lol_events_refspread_125 | 0 | 0 | 0 |
| vtune_margin_refspread_125_v | 0.22231 | 0.03131 | 0.034472 |
| vtune_min_refspread_125_v | 0.62231 | 0.43131 | 1.0829 |
| vtune_max_refspread_125_v | 0.89975 | 0.67364 | 1.3655 |
| static_err_refspread_125_ps | -0.11843 | -1.5458 | 0.53525 |
| tracking_err_refspread_125_ps | 56.423 | 152.25 | 9.1583 |
| tracking_settled_err_refspread_125_ps | 12.807 | 17.427 | 9.1583 |
| pe_pp_refspread_125_ps | 94.249 | 219.35 | 18.249 |
| lock_time_refspread_125_us | 7.3685 | 5.1558 | 6.4704 |
| band_refspread_125 | 6 | 3 | 10 |
| icp_refspread_125 | 11 | 10 | 12 |
| depth_refspread_128_ppm | 5004.2 | 5003.4 | 5001.9 |
| fmod_refspread_128_khz | 33.001 | 33 | 33 |
| lol_events_refspread_128 | 0 | 0 | 0 |
| vtune_margin_refspread_128_v | 0.28131 | 0.2607 | 0.32606 |
| vtune_min_refspread_128_v | 0.68131 | 0.928 | 0.79772 |
| vtune_max_refspread_128_v | 0.94139 | 1.1393 | 1.0739 |
| static_err_refspread_128_ps | -0.060312 | 0.87428 | 0.36634 |
| tracking_err_refspread_128_ps | 50.822 | 113.06 | 30.827 |
| tracking_settled_err_refspread_128_ps | 12.849 | 15.85 | 9.0408 |
| pe_pp_refspread_128_ps | 84.406 | 173.17 | 60.742 |
| lock_time_refspread_128_us | 7.3053 | 5.7862 | 7.0547 |
| band_refspread_128 | 4 | 2 | 7 |
| icp_refspread_128 | 10 | 9 | 11 |

Generated by `docs/results.py --figures` from the whole run of c68be00 (.ci/run on a clean clone, 2026-12-22). Each bench's heading says whether its figures are schematic (transistor-level SPICE with estimated wire loads), the pump's extraction with the other blocks' schematics, model or estimate.
<!-- figures: end -->

## The blocks

Every block's ports, in the order of its `.subckt` line, with the ports
added to those of the specification's page of blocks and why, are in the
README's table "Blocks and ports": the pump's en, the PFD's updn, the bias
block's one output a block, and the analog top's second supply pair (vdda,
vssa) and substrate (sub), for which see "Supply and package" below.

### Oscillator (vco, coil) — extracted layout (drawn by layout/vco.tcl), with the schematic beside it; benches osc of signoff/slorq.toml and signoff/vco.toml

Cross-coupled LC: an nfet_01v8_lvt pair (W = 60 µm, 12 fingers, L = 0.15)
on a tail of 36 diode units (3.6 mA at 100 µA into iref) and a pfet_01v8
pair (W = 160 µm, 32 fingers) on a 1.2 nH coil (pi model, Q of 10 at 4.0
GHz: 2.89 Ω series, 30 fF and 400 Ω to substrate on each side; the coil is
not drawn and stays outside the cell), a 4-bit binary MIM bank with NMOS
switches (band code 0 is the highest frequency; units 5.12 µm wide and
7.2 / 6.99 / 6.78 / 6.66 µm long for bits 0 to 3, switches W = 15.6 × 2^k
µm), a fixed MIM across the tank (XCfix, 15.7 µm square), and
accumulation-mode MOS varactors on vtune (pfet_01v8 W = 3, L = 1 µm) in two
groups a side whose gates are AC-coupled from the tank and biased at 0.54
(group a, 16 units, 13.1 µm square coupling MIM and a 4.18 µm square MIM to
vss) and 1.42 V (group b, 11 units, 13.1 × 14.3 µm coupling). Each
varactor's n-well is on vtune and its source and drain are a node of their
own, tied to vtune through 20.9 kΩ of res_high_po, so no inversion layer
forms within the swing. The sizes, and the attempts that led to them, are
in `analog/vco.spice`'s header and docs/failures/vco-range-margin.md: the
sizes are set on the extraction, the drawn cell being what is built.

The runs that made the figures below (the oscillator fed by the bias
block, with the coil, the first divider's load and vtune driven through
the loop filter, the other blocks from their schematics):

- (X) the whole run of 12a11ab (`.ci/run` on a clean clone, 2026-12-22):
  bench osc of signoff/slorq.toml, benches/osc.sp on the **extracted
  layout** (slorq.toml's [[cell]] vco; the loop filter as re-derived, the
  other blocks' schematics), at each corner's own supply and temperature
  (typical tt, 1.80 V, 27 °C; slow ss, 1.71 V, 85 °C; fast ff, 1.89 V,
  −40 °C): 16 bands × 5 vtune points (0.4 to 1.4 V), the vtune-current
  runs over 0 V to vdd in bands 0 and 15, and the settling runs. The
  figures table above holds its figures.
- (E) the same whole run: bench osc of signoff/vco.toml, the range bench
  (model/osc_range.py: benches/osc.sp at vtune 0.4 and 1.4 V alone, 16
  bands) on the **extracted layout**, at −40 and 85 °C and 1.71 and
  1.89 V at each corner (12 runs).
- (L) the same whole run: `signoff run signoff/vco.toml`'s drc, lvs, pex
  and faults.
- (O) `signoff sim signoff/slorq.toml osc --corner typical|slow|fast
  --schematic` (2026-12-22, the netlists of 026ee8e, whose oscillator
  and osc bench 12a11ab keeps but for comments; the filter before its
  re-derivation): the **schematic** (analog/vco.spice, which carries no
  wiring: the extraction replaced its estimates).
- (S) `signoff sim signoff/vco.toml osc --corner X --schematic` (the
  same date and tree).
- (D) a development deck of the divider (below), not a bench of the tree.

In the whole run of 12a11ab every bench of slorq.toml that holds the
oscillator (osc, quad, model, noise, loop) simulated its extraction: the
model, noise and loop sections give those figures. Not made again on the
present oscillator: the tuning-curve plot (benches/osc_plot.py, `make
plots`).

![oscillator layout](docs/img/vco_layout.png)

Tuning curves at typical (benches/osc_plot.py on the osc bench's records
of the whole sign-off run of 12a11ab, `make plots`; extracted layout
(oscillator), schematic (other blocks)): band 6 crosses 4.0 GHz at
vtune 0.898 V with a local slope of 71.3 MHz/V.

![oscillator tuning, typical](docs/img/osc_tuning.png)

- Layout (L, the whole run of 12a11ab): `layout/vco.tcl`, 755 lines of
  Magic script from the kit's device generators (`make layout`); the bank right under the coil's two
  ports (tp, tn on metal5 at the top edge), each bit's switch on the
  tank's axis between its two plates, the core pairs under it and the tail
  under the core on the same axis, the varactor groups and the bias at the
  sides and the bottom, every tp part mirrored on tn. Area 27,130 µm²
  (132.0 × 205.5 µm; vco.area_um2). DRC: no violation (the kit's KLayout
  deck and Magic's full rules; density and antenna rules not run). LVS:
  85 devices and 11 ports match. The planted layout fault (bit 2's switch
  left off tp's bit-2 plates) is caught by LVS (48 nets in the layout
  against 47). The extraction is flat, capacitance only, parallel devices
  joined into m = N (build/layout/vco_ext.spice; 2,082 fF of wiring over
  every net).
- Wiring capacitance of the tank (the sum of every extracted capacitor on
  the net, devices aside; build/layout/vco_ext.spice), **extracted layout**:

  | net | all wiring | to the other tank node | vdd | vss | tail | bank bottom plates | varactor gates | rest |
  |---|---|---|---|---|---|---|---|---|
  | tp | 302.2 fF | 62.4 fF | 62.4 | 38.1 | 16.3 | 80.3 | 38.8 | 3.8 |
  | tn | 301.9 fF | 62.4 fF | 57.4 | 40.4 | 19.0 | 80.4 | 38.8 | 3.6 |

  The bank's part lies in parallel with its units, in the switched part
  (of bit 3's 40.9 fF, Magic counts each unit's metal4 over its own metal3
  bottom plate as wiring); the 62.4 fF across the tank is left in the core rows (each
  finger's gate against its own drain's contacts) and XCfix's region
  (docs/failures/vco-range-margin.md). The schematic carries none of it:
  each tank node has only the bench's 7.5 fF of top-level wire in (X), (O),
  (E) and (S) alike. vtune carries 212 fF of wiring, 154 fF of it to vss
  (the varactors' n-well over the substrate, which the kit's pfet model
  leaves out).
- Range, band edges f_lo (band 15 at vtune 0.4 V) and f_hi (band 0 at 1.4
  V), GHz, schematic (S, O) against extracted layout (E, X); the margin is
  osc.range_margin_pct, the smaller margin beyond 3.904 or 4.096 GHz (the
  end in brackets), the row osc_range_drawn (at least 0) and its stretch
  row (2 %):

  | corner | temp | vdd | f_lo sch / ext | f_hi sch / ext | margin % sch / ext | overlap_min % ext | vamp_min V ext |
  |---|---|---|---|---|---|---|---|
  | typical | −40 | 1.71 | 3.834 / 3.620 | 4.794 / 4.356 | 1.79 (low) / 6.34 (high) | 45.8 | 0.610 |
  | typical | −40 | 1.89 | 3.825 / 3.613 | 4.765 / 4.337 | 2.02 (low) / 5.88 (high) | 43.3 | 0.635 |
  | typical | 85 | 1.71 | 3.837 / 3.622 | 4.784 / 4.353 | 1.71 (low) / 6.26 (high) | 44.7 | 0.501 |
  | typical | 85 | 1.89 | 3.828 / 3.615 | 4.765 / 4.338 | 1.94 (low) / 5.92 (high) | 42.2 | 0.522 |
  | slow | −40 | 1.71 | 3.656 / 3.464 | 4.640 / 4.236 | 6.35 (low) / 3.42 (high) | 39.2 | 0.525 |
  | slow | −40 | 1.89 | 3.651 / 3.461 | 4.617 / 4.220 | 6.49 (low) / 3.04 (high) | 37.5 | 0.557 |
  | slow | 85 | 1.71 | 3.659 / 3.467 | 4.634 / 4.234 | 6.28 (low) / 3.36 (high) | 38.2 | 0.426 |
  | slow | 85 | 1.89 | 3.652 / 3.462 | 4.617 / 4.221 | 6.44 (low) / 3.04 (high) | 36.1 | 0.451 |
  | fast | −40 | 1.71 | 4.009 / 3.769 | 4.948 / 4.473 | −2.69 (low) / 3.46 (low) | 50.4 | 0.684 |
  | fast | −40 | 1.89 | 3.997 / 3.760 | 4.910 / 4.449 | −2.38 (low) / 3.69 (low) | 47.6 | 0.712 |
  | fast | 85 | 1.71 | 4.017 / 3.776 | 4.934 / 4.469 | −2.88 (low) / 3.27 (low) | 49.7 | 0.563 |
  | fast | 85 | 1.89 | 4.006 / 3.768 | 4.911 / 4.454 | −2.62 (low) / 3.48 (low) | 47.3 | 0.582 |
  | typical (27 °C, 1.80 V) |  |  | 3.831 / 3.617 | 4.775 / 4.345 | 1.88 (low) / 6.07 (high) | 44.6 | 0.565 |
  | slow (85 °C, 1.71 V) |  |  | 3.659 / 3.467 | 4.635 / 4.233 | 6.29 (low) / 3.35 (high) | 38.2 | 0.428 |
  | fast (−40 °C, 1.89 V) |  |  | 3.997 / 3.760 | 4.910 / 4.449 | −2.38 (low) / 3.69 (low) | 47.6 | 0.712 |

  The first twelve rows are (S) / (E), the last three (O) / (X) (E and X
  the whole run of 12a11ab); the overlap (adjacent bands, as a share of the narrower band's span; the row
  osc_band_overlap, at least 25 %) and the smallest single-ended amplitude
  at tp are the extraction's. On the extraction the range margin is 3.04 %
  or more at every combination (osc_range_drawn met, 3.037 % at slow,
  −40 °C, 1.89 V, and its 2 % stretch row), every band starts at every
  sweep point, and slorq.toml's rows osc_low_end (3.760 GHz at fast),
  osc_high_end (4.233 GHz at slow) and osc_band_overlap (38.16 % at slow)
  (X) are met at all three corners. The drawn wiring lowers the bands by 5.2 to 6.0 % at the low end
  and 8.6 to 9.6 % at the high end (S against E); the schematic alone
  misses the range at fast (its low end) and the stretch row at typical,
  and on it slorq.toml's osc_low_end is missed at fast (3.997 GHz against
  at most 3.904, O). On the schematic the overlap is 41.1 / 34.6 / 44.3 %
  (O). The extraction's figures (E, X) differ from those of the development
  runs of 026ee8e's tree that this table held before by at most 0.25 points
  of overlap and 0.01 points of margin (the filter on vtune changed).
- Tuning, mean KVCO over vtune 0.4 to 1.4 V (X): 97.9 (band 0) to 62.8
  MHz/V (band 15) at typical, 96.6 to 59.5 at slow, 96.6 to 63.1 at fast;
  on the schematic (O) 129.8 to 75.2, 125.7 to 70.4 and 130.9 to 77.0 MHz/V.
  Monotonic in every band at every corner; the local slope (0.25 V
  segments, in the part of each band inside 3.904 to 4.096 GHz) within
  1.24 / 1.18 / 1.17 : 1 (kratio_max; 1.28 / 1.22 / 1.16 on the
  schematic). At 4.0 GHz (X): typical band 6 at 0.898 V (71.3 MHz/V);
  slow band 3 at 0.673 V (84.8) and band 4 at 1.256 V (80.9); fast band 9
  at 0.823 V (71.0) and band 10 at 1.365 V (72.3). Band step at typical
  (band minima, X): 51.9 MHz from code 0 to 1, 34.4 MHz from 14 to 15. Bit
  weights 1 : 1.99 : 3.97 : 7.90 (a least-squares fit of 1/f² over the 16
  codes, E at slow).
- Supply current (band 8, vtune 0.9 V, i_vco_ma): 3.71 / 3.16 / 4.42 mA
  extracted (X), 3.67 / 3.12 / 4.38 mA on the schematic (O), of which
  about 0.22 mA is the varactor bias string; 101.5 / 86.6 / 123.1 µA into
  iref from the bias block.
- Amplitude, the smallest single-ended peak at tp over the sweep
  (vamp_min_v), extracted (X): 0.565 / 0.428 / 0.712 V, each in band 15 at
  vtune 0.4 V (0.597 / 0.456 / 0.752 V on the schematic, O); over vtune
  0 V to vdd in bands 0 and 15 (vamp_wide_min_v, X) 0.558 / 0.415 / 0.708 V,
  band 15 at 0 V. Over the 12 combinations (E) the least is 0.426 V (slow,
  85 °C, 1.71 V, band 15 at 0.4 V). The tank's mean level 1.00 to 1.04 V
  at typical, 0.95 to 0.99 V at slow, 1.03 to 1.08 V at fast (X).
- The divider's margin at that amplitude (D; its figures are of the
  development runs of 2026-12-22 on 026ee8e's oscillator figures, which the
  whole run of 12a11ab keeps within 2 mV): `ngspice -b div_amp.sp`, a
  development copy of benches/div.sp's divider chain and loads (the
  quadrature div2_cml driven by a differential sine through 50 Ω a side,
  common mode 0.9 V, loaded by its four phase buffers into 150 fF each, the
  second div2_cml with its buffer and div8_tspc, and the top level's wire
  loads; the three blocks' **schematics**), at the slow corner (ss, 85 °C,
  1.71 V, resistors and capacitors high: signoff's slow header for the
  kit's models), input 3.4 to 4.4 GHz in 0.2 GHz steps, peak amplitude a
  side 0.426 V, then 0.3 down to 0.005 V, and 0. A point divides when the
  I pair's period is twice the input period within 0.2 % in each of two
  windows of 6 output periods after 20 input cycles, with at least 0.4 V
  peak to peak across the pair. At 0.426 V it divides at every frequency,
  and the chain's fb runs at the input over 32 within 0.03 %. The
  smallest amplitude down to which every point divides: 0.04 V at 3.4 GHz
  (the worst; 0.03 V does not divide there), 0.03 V at 3.6, 0.02 V at 3.8,
  0.015 V at 4.0, 0.005 V at 4.2 and 0.015 V at 4.4 GHz: at the worst
  frequency, which lies below slow's range (3.467 to 4.233 GHz, X), the
  tank's least amplitude is 10.6 times what the divider needs. Alone
  (amplitude 0) the latch pair runs at 2.08 GHz at this corner, 1 % or
  more off half the input at every swept frequency, so no point counted
  above is a free-running divider. The same deck at the typical and fast
  corners (their own supply and temperature, signoff's typical and fast
  headers; the latch pair alone at about 2.5 and 3.0 GHz) divides down to
  0.08 / 0.06 / 0.05 / 0.04 / 0.04 / 0.03 V (typical) and 0.06 / 0.06 /
  0.06 / 0.05 / 0.05 / 0.04 V (fast) at 3.4 to 4.4 GHz, against those
  tanks' least 0.565 and 0.712 V (X). Not a bench of the tree:
  benches/div.sp's own figure (div2_amin_v, at 4.0 GHz alone, the dividers'
  section) is the one that the runs of the tree print.
- Device voltages (the 1.8 V devices held to 1.95 V, which SkyWater's
  SKY130 documentation gives as the range in which the SPICE models are
  valid, not a reliability limit; benches/osc.sp's header), the worst |V|
  of each group and term over the sweep and, for bands 0 and 15, over
  vtune 0 V to vdd, extracted (X), typical / slow / fast: the bank 1.81 /
  1.72 / 1.91 V (gate terms; drain-source 1.804 / 1.712 / 1.896 V); the
  core pairs 1.76 / 1.62 / 1.90 V (gate and drain to bulk: the PMOS
  against the supply at the tank's low peak), gate-source and drain-source
  1.50 / 1.38 / 1.67 V; the tail, its diode and the enable switches 1.80 /
  1.71 / 1.89 V (their gates at the supply; drain-source 0.75 / 0.74 /
  0.78 V); the string's switch Mben 1.80 / 1.71 / 1.89 V (gate to bulk),
  drain-source 0.026 / 0.045 / 0.014 V; the varactors over the sweep gate
  to well 1.42 / 1.38 / 1.52 V, gate to source-drain node 1.33 / 1.25 /
  1.41 V, and over vtune 0 V to vdd (vdev_var_wide_v) gate to well 1.83 /
  1.73 / 1.94 V, gate to source-drain node 1.73 / 1.64 / 1.82 V,
  source-drain node to well 0.38 / 0.34 / 0.43 V. The worst over
  everything (vdev_wide_max_v) is 1.829 / 1.726 / 1.935 V, the varactors'
  gate to well at vtune 0 V or vdd: within 1.95 V at every corner on the
  extraction, by 15 mV at fast. On the schematic (O), whose bands sit
  higher and whose amplitudes are larger, the same figure is 1.85 / 1.75 /
  1.98 V: fast's 1.98 V (the varactors' gate to well, band 0 at vtune =
  vdd; band 0 at 4.91 GHz on the schematic against 4.45 GHz drawn, with
  that frequency's larger amplitude) is over 1.95 V on the schematic
  alone. Over the 12 combinations (E, the sweep alone) the worst is
  1.906 V (the bank, fast, −40 °C, 1.89 V).
- DC current into vtune (the mean over 40 whole cycles after 20 ns, bands
  0 and 15, en high; i_vtune_max_ua, X): at most 0.24 / 0.12 / 0.45 µA with
  the tuning source at 0.2 to 1.6 V, 0.24 / 0.12 / 0.46 µA over 0 V to vdd
  (the development runs behind 026ee8e's filter read 0.49 / 0.30 / 0.74
  µA; on the schematic, O: 0.32 / 0.18 / 0.52 µA, and 0.32 / 0.21 / 0.55 µA
  over 0 V to vdd); most of it is the start-up's charging still under way
  at 20 ns (analog/vco.spice). With en low at most 6 × 10⁻¹⁰ / 5 × 10⁻¹⁰ /
  2.7 × 10⁻⁹ µA: no junction on vtune forward biased. The tank's kick-back
  on vtune behind the re-derived filter (vt_ripple_mv) 96 / 74 / 124 mV
  peak to peak extracted (X; 79 / 63 / 104 mV behind the filter before, in
  the development runs of 026ee8e), 161 / 122 / 192 mV on the schematic
  behind that earlier filter (O; the extraction puts 212 fF on vtune, 154
  fF of it to the substrate, which the schematic lacks).
- Varactor bias: a res_high_po string of 0.22 mA (Thevenin about 1.4 to
  2.0 kΩ at its taps) and 4.84 kΩ gate resistors: the gates' common mode
  settles with about 7.4 ns (group a) and 5.7 ns (group b) at typical (an
  estimate from the values, analog/vco.spice).
  The first cut (10 µA string, 22.9 kΩ) settled with about 100 ns and put
  a vtune pole-zero pair near 1.4 MHz
  (docs/failures/vco-varactor-bias-settling.md).
- Settling for the start-up sequencer (X): en rising to 0.1 % of the
  final frequency in 9.8 / 10.2 / 8.2 ns, to 0.01 % in 120 / 111 / 107 ns
  (set by the bias block's recovery); band 7 to 8 to 0.01 % in 43.1 / 49.8
  / 34.6 ns, band 7 to 3 in 43.1 / 48.1 / 37.0 ns. The logic waits 16
  cycles (at least 250 ns) after en_vco, and from a band change reaching
  the oscillator to the first feedback edge its count takes 7 cycles: 109
  ns at 128 MHz, 115 ns at 122 MHz (band_search's SETTLE = 10; the logic's
  section).

### Charge pump (cp) — schematic and extracted layout, benches pump (signoff/cp.toml), cp_pulse and pfd

Current steering with an active dump node and cascode-switched steering:
the PMOS and NMOS mirror legs (binary, 6 / 12 / 24 / 48 unit cells, L = 2
µm; 30 µA a code from the bias block's 20 µA) run all the time; each leg's
drain is steered to the output or to a dump node (held at the output's
voltage by a unity-gain follower) by a pair of cascode devices whose gates
switch between an on-level and an off-level. The device that is on is a
saturated cascode, so the legs' drains stay where its gate puts them while
the output moves, and the legs' drain capacitance takes no share of a
pulse's charge. The on-levels come from replicas of one cascode unit with
their sources 0.2 V from the rails, copied onto regulated rails; NMOS
push-pull drivers make before they break at both edges. cal_hold holds the
output near 0.9 V for band search (the logic waits 200 ns after en_cp;
docs/failures/loop-pump-enable-bias.md). `analog/cp.spice`'s header has
every size and its reason; docs/failures/cp-long-pulse-charge-sharing.md
has the three attempts.

**Schematic against extracted layout** (the pump bench, `signoff sim
signoff/cp.toml pump --corner X` on the extraction of a170df8's layout;
the whole run of 12a11ab, bench pump of signoff/cp.toml on the same
drawing's extraction, gave every extracted figure of this table to the
printed digit (range_err_pct 1.448 / 4.250 / 1.667 %), as the whole run of
32c2210 did; `--schematic` on the
schematic of 2f8b11c: the pump alone, 20 µA into iref, out held; code 8 unless said):

| figure | typical | slow | fast |
|---|---|---|---|
| range_err_pct, schematic / extracted (row pump_compliance ≤ 10 %) | 1.44 / 1.45 | 4.26 / 4.25 | 1.66 / 1.67 |
| i_up_ua, i_dn_ua (extracted) | 238.9, 238.9 | 239.3, 239.5 | 238.2, 237.7 |
| i_code1_ua, i_code15_ua (extracted) | 29.99, 447.8 | 30.12, 448.6 | 29.84, 446.0 |
| mismatch_pct, schematic / extracted | 0.083 / 0.011 | 0.141 / 0.070 | 0.147 / 0.221 |
| q_net_fc, lock-like pulses, schematic / extracted | 2.63 / 5.15 | 8.91 / 8.08 | 3.00 / 7.19 |
| q_net_worst_fc, schematic / extracted | 4.10 / 6.22 | 10.46 / 8.34 | 4.08 / 8.14 |
| i_leak_na (extracted) | 2.32 | 44.7 | 2.53 |
| v_hold_v (extracted) | 0.906 | 0.861 | 0.951 |

**On a moving output** (bench cp_pulse: the PFD into the pump at code 11,
biased by the bias block, into the loop filter with the analog top's wire
loads, each phase error held for 5 reference cycles, preset 0.9 V; `signoff
sim signoff/slorq.toml cp_pulse --corner X` on the tree of a170df8,
extracted, and with `--schematic`; development runs, the bench holds no
row): the charge per cycle over the error, against the pump's own DC
current:

| corner | +100 | −100 | +300 | −300 | +800 | −800 | DC UP / DN (µA) | q(0) (fC) |
|---|---|---|---|---|---|---|---|---|
| typical, extracted | 0.980 | 0.985 | 0.964 | 0.953 | 0.938 | 0.934 | 334.0 / 334.1 | −9.64 |
| typical, schematic | 0.967 | 0.969 | 0.953 | 0.955 | 0.936 | 0.942 | 334.4 / 334.8 | −2.63 |
| slow, extracted | 0.954 | 0.971 | 0.949 | 0.931 | 0.919 | 0.918 | 283.3 / 282.8 | −5.48 |
| slow, schematic | 0.953 | 0.957 | 0.941 | 0.946 | 0.920 | 0.935 | 283.7 / 283.4 | −0.34 |
| fast, extracted | 0.987 | 0.980 | 0.970 | 0.962 | 0.949 | 0.936 | 405.5 / 406.4 | −8.35 |
| fast, schematic | 0.969 | 0.969 | 0.956 | 0.957 | 0.941 | 0.930 | 406.0 / 407.2 | −2.28 |
| typical, extracted, the PFD with its holders | 0.977 | 0.980 | 0.955 | 0.947 | 0.930 | 0.927 | 334.0 / 334.1 | −9.64 |
| slow, extracted, the PFD with its holders | 0.954 | 0.968 | 0.940 | 0.924 | 0.908 | 0.910 | 283.3 / 282.8 | −5.45 |
| fast, extracted, the PFD with its holders | 0.986 | 0.974 | 0.967 | 0.959 | 0.946 | 0.927 | 405.5 / 406.4 | −8.42 |

The last three rows are the same command on the present PFD (2026-12-22);
the others are of a170df8's tree. The bench holds no row, and the whole
run of 12a11ab did not run it. The bench also prints the
largest |Vgs|, |Vgd|, |Vgb| and |Vds| over the pump's devices in its 21
runs (vgs_cp_v ... vds_cp_v; the four equal to the digits printed):
1.893 V at typical and 1.799 V at slow, within the 1.95 V rating; **1.988
V at fast, over it**: the pump's enable net `run` (held high through two
series 2 µm PMOS) is kicked 0.1 V above the fast corner's 1.89 V supply
by the UP and DN edges through its switch drivers' gates and, in the
drawing, 4.2 fF of wiring; its devices at vss see it whole
(docs/failures/cp-run-net-overshoot.md, a development copy of the bench's
fast deck). Not fixed: a capacitance or a stronger pull-up on `run`
changes the drawing and cp.toml's checks; left open.

The earlier pump (triode steering switches) gave 0.69 to 0.79 here: its
legs' common drains followed the output. Now ±100 ps is within 5 % at every
corner, ±300 ps within 5 % but at slow (0.949, 0.931 extracted), ±800 ps
6 to 8 % under. At the presets 0.6 and 1.2 V the bench's worst over every
point (cp_gain_err_all_pct) is 27.0 / 32.8 / 30.6 % (typical / slow /
fast, extracted). The bench prints only that worst, not the point; in the
note's runs by preset (schematic, the PFD's earlier pulse) the worst were
the ±800 ps runs from 0.6 and 1.2 V that drive the output out of 0.4 to
1.4 V, where the pump leaves its compliance range (0.74 to 0.81 there). The specification's aim of ±5 % at
every point is not met; the loop model and the pump table take the gain
as measured (benches/char_cp_gain.sp), not the DC current.

**At zero phase error** (bench pfd, not run in the whole run of 12a11ab, which
runs no bench that no row uses; the PFD and the pump at code 15, out
held at 0.5, 0.9 and 1.3 V, the net charge of one whole reference cycle in
lock, q0_c15_worst_fc; development runs on the tree of a170df8): 7.51 /
5.53 / 4.53 fC on the schematic; on the extraction (`signoff sim
signoff/slorq.toml pfd --corner X`) −11.49 /
−14.57 / −17.49 fC at typical (0.5 / 0.9 / 1.3 V), −3.76 / −7.35 / −11.74 at
slow, −7.67 / −10.44 / −13.17 at fast: worst 17.49 / 11.74 / 13.17 fC, the
aim of ±5 fC missed at every corner (the DN side delivers more). With the
present PFD (its holders; the same command, 2026-12-22): −11.52 / −14.61 /
−17.55, −3.75 / −7.34 / −11.72 and −7.65 / −10.44 / −13.19 fC, worst
17.55 / 11.72 / 13.19 fC. The
schematic gives −1.68 / −4.60 / −7.51 fC at typical, so the drawing adds
about −10 fC. Runs of the code-15 lock pulse alone at typical, 0.9 V, with
groups of the extraction's wiring capacitors removed: the PMOS switch
drives' wiring (guo 42.9 fF, gud 37.5 fF) gives about 4.4 fC of it, the
legs' drains (sp3 276 fF, mostly to vdd) about 3.9 fC, the NMOS drives
(67 to 70 fF each, mostly the pull-ups' own finger metal) under 1 fC, out's
wiring 0.4 fC (docs/failures/cp-layout-redraw.md). The loop's static phase
error follows from this charge over the pump's gain (the loop section).

**The drawn pump — extracted layout (pump), bench pump in signoff/cp.toml.**
`layout/cp.tcl` draws every device of `analog/cp.spice`, finger by finger,
from the kit's generators (`magic::gencell`), and wires it with a
track-and-channel procedure written for this block (metal2 tracks in the
bands between rows, metal3 columns, metal4 trunks; its header says how).
One array a polarity for the mirrors (NMOS: reference 4, PMOS-reference
branch 16, legs 6 / 12 / 24 / 48 cells; PMOS: reference 16, legs) and one
for the follower's tails, every group point-symmetric about its array's
centre, so every leg's centroid lies on its reference's (the build prints
the centroids; `tests/test_layout_centroid.py` reads the cell map it
writes, with a swapped-cell case that must fail); dummies at both ends of
every row; `out` on one track between a vss and a vdd track along its
whole length, the PFD's lines more than 30 µm from it, the four
switch-drive lines 2 µm apart or with a supply track between, none over
the output switches' drains. Area 30,987 µm² (172.6 × 179.5 µm, the MIMs
inside the outline; the first cut's 61,391 µm² held 6.7 % devices).
In the whole run of 12a11ab (`signoff run signoff/cp.toml`): zero DRC
errors (the kit's KLayout deck and Magic's full rules), LVS matched (240
devices and 14 ports; 105 nets), 6,514 fF of extracted wiring; the fault
cp_layout_drain_via (one MSB-leg cell's drain via left out) is refused by
LVS (106 nets in the layout against 105). signoff simulates `build/layout/cp_ext.spice`: Magic's flat
capacitance extraction with the 1320 drawn MOS devices joined into 236
(`layout/merge_parallel.py`, mult = m = N). The drawn pump is in
signoff/slorq.toml's benches: the characteriser, the model, the noise
budget and the transistor loop simulate it.

![pump layout](docs/img/cp_layout.png)

### Phase-frequency detector (pfd) and retiming flop (retime) — schematic

The whole run of 12a11ab ran neither the pfd nor the retime bench (no row
uses them; signoff lists them as not run); the figures of this section
are of the `signoff sim` runs each names, on the present PFD and flop.
What that run did measure of them is the model bench's characterisation
(its own runs of the PFD and of the flop at each corner, on slorq.toml's
netlists; schematic): the PFD's reset pulse 302.1 / 399.4 / 240.8 ps and
the retiming window ±609.4 / ±843.8 / ±480.5 ps (reset_pulse_ps,
window_ps; typical / slow / fast), and the transistor loop of its loop
bench, which holds both blocks and locked at every corner (the closed
loop's section).



Two TSPC flops with their data tied high; the reset NAND and the updn NOR
are fed from copies of the pulse of their own, so their switching does not
load the output chains, and the reset path (a NAND and three inverters, the
middle one weak) keeps UP and DN both high for 301.7 / 399.1 / 240.9 ps at
zero phase error (typical / slow / fast; bench pfd, `signoff sim
signoff/slorq.toml pfd --corner X`, extracted layout (pump) at code 8, out
held at 0.9 V, schematic (other blocks); 2026-12-22). Each inner node of a
series stack (the flops' n1 and n2, the NAND's and the NOR's halves) is
held at a rail by a small device while both devices of its stack are off,
for the device rating (below). The pulse's length is the shortest that
keeps the pump's charge per picosecond of error near zero within 5 % of
its value far out: cp_slope_ratio 1.0415 / 1.0153 / 1.0342 (1.171 at typical with the earlier 217 ps pulse, which ended while the pump's
current was still settling from its switch edges). No dead zone,
monotonic at every corner; the complementary lines cross within 1.7 to
4.6 ps of each other (pair skews); UP wider than DN by 0.756 / 0.824 /
0.264 ps at zero error; the net charge of one whole cycle in lock at code
15, out at 0.5 / 0.9 / 1.3 V, at most 17.55 / 11.72 / 13.19 fC in
magnitude (the same figures on the design before the holders, the same
command: 17.49 / 11.74 / 13.17 fC; docs/failures/pfd-reset-pulse.md,
attempts 1 to 5, for the pulse).

On a moving output (bench cp_pulse, `signoff sim signoff/slorq.toml
cp_pulse --corner X`, 2026-12-22; the figures are in the pump's section
below).

The retiming flop samples the PFD's updn on the reference:
**lock_smp = 0 means that the last cycle's phase error was inside the
window**, ±600 ps at typical, ±843.75 ps slow, +481.25 / −475 ps fast
(reference ahead / feedback ahead), clock to q 236.8 / 328.3 / 167.5 ps
(bench retime, `signoff sim signoff/slorq.toml retime --corner X`,
schematic, on the flop as it now stands: its delay line of short devices
with gate capacitors on each node, every flop node held by gate
capacitors; docs/failures/retime-device-voltage.md); the logic
synchronises it and counts it. Its device voltages (the bench prints
the worst |Vgs|, |Vgd|, |Vgb|, |Vds| and junction terms over its 103
devices and 26 runs): 1.852 / 1.860 / 1.852 / 1.850 V at typical, 1.764
/ 1.771 / 1.764 / 1.764 V at slow, 1.941 / 1.941 / 1.941 / 1.940 V at
fast, within 1.95 V (the range in which SkyWater's SKY130 documentation
gives the SPICE models as valid, not a reliability limit); the earlier
flop reached 2.131 / 2.035 / 2.201 V on its delay node w4. At ss, 1.89 V
(−40 and 85 °C; model/pvt.py development runs) it reaches 1.957 V, gate
to drain of MPOa, left open (signoff/pending).

Device voltages: the pfd bench prints the largest |Vgs|, |Vgd|, |Vgb| and
|Vds| over the PFD's 65 devices and its 28 runs against 1.95 V (the same
command, with the retiming flop as it now stands on updn;
docs/failures/pfd-device-voltage.md): gs / gd / gb / ds 1.9386 /
1.9367 / 1.9386 / 1.9436 V at typical and 1.8666 / 1.8986 / 1.8715 /
1.8989 V at slow, within it; 2.0249 / 2.0232 / 2.0322 / 2.0513 V at fast,
over it (before the holders: 2.012 / 2.009 / 2.012 / 2.135, 1.916 / 1.913
/ 1.916 / 2.015 and 2.103 / 2.100 / 2.103 / 2.267 V). Not met at fast:
the fast corner's 1.89 V leaves 0.06 V past a rail, and some 20 lightly
loaded nets are still kicked 0.06 to 0.16 V past one by their inputs'
edges through gate-drain capacitance, no one of them carrying the
figure; left open in that note. The NAND's holders pull its output rn0
down to 1.45 to 1.52 V for a moment while one input is high, some 0.6 V
above the next inverter's threshold (docs/failures/pfd-nand-holder-fight.md).

### Dividers and phase buffers (div2_cml, cml2cmos, div8_tspc) — schematic

A CML master-slave ÷2 on the tank gives I, Q, IB and QB at 2.0 GHz; four
phase buffers drive 150 fF of spine each. A second CML ÷2 on the I pair, a
fifth buffer and a TSPC ÷8 make the 125 MHz feedback. After rst_div rises
the feedback's first period can still be short or carry extra rising
edges where the release falls shortly before a rising edge of the ÷8's
clock (seen in the analog top at typical, fast and ff, 85 °C, 1.89 V;
docs/failures/loop-divider-first-period.md): div8_tspc's reset release
latch (below) retimes the first stage alone, and the second and third
leave their reset with their clocks high. The logic counts nothing in the
first periods after the release (the band search waits T_CP + SETTLE;
P_REL waits T_REL = 3 cycles before cal_hold falls), so no row depends on
the first period. The loop bench releases the divider at one phase, with
the stages' dynamic nodes preset discharged, and checks the first period
against 32 oscillator cycles (10 %) before it places the reference: in the
whole run of 12a11ab fb_first_period_ns 7.998 / 7.996 / 7.998 ns (typical
/ slow / fast; the drawn oscillator's and the pump's extractions, the
dividers' schematics). The whole run of
12a11ab ran the quad bench (its row's 30 seeds and the three corners, on
the drawn oscillator's extraction with the dividers' and buffers'
schematics) and not the div bench (no row uses it); the div figures
below are of the development runs each names (`signoff sim
signoff/slorq.toml div --corner X`; schematic).

**Phase buffers (cml2cmos)**, quadrature attempt 4
(docs/failures/quad-buffer-mismatch.md; `analog/cml2cmos.spice`'s header
gives every size and the Pelgrom arithmetic): a resistor-loaded NMOS
differential pair (W = 8, L = 0.5 µm) DC-coupled on the divider's pair,
its tail 20 units of the iref diode (0.99 mA from the bias block's 50 µA),
10 µm res_high_po loads (1.34 kΩ); the drain that rises with inp is
AC-coupled (11.3 µm square MIM) onto a CMOS inverter held at its own
switching threshold by a feedback resistor (W = 16 / 32, L = 0.15 µm), and
an output inverter (14 / 28) drives the spine. The pair runs at a Vdsat of
0.343 V, so it stays nearly linear over the divider's 0.52 V peak
difference: the buffer senses inp − inn, and the pair's own offset only
shifts the mean of its output, which the coupling removes. The dummy on
inn of the earlier buffer (attempt 2: two self-biased inverters sensing
inp alone, inn on a dummy load) is gone; each divider output drives one
buffer's inp and another's inn, so both sides carry the same load.

- The whole run of 12a11ab (bench quad of signoff/slorq.toml; extracted
  layout (oscillator), schematic (other blocks)): the row's 30 seeds at
  typical 2.72 ps at 3σ (mean 1.163 ps, sigma 0.520 ps, the largest seed
  2.25 ps; quadrature_mismatch ≤ 4 ps met); nominal devices 0.287 / 0.464
  / 0.233 ps at typical / slow / fast (quadrature_corners), the phases'
  period 505.1 / 498.8 / 509.8 ps (the tank at the bench's own tuning
  voltage).
- Earlier runs, on the oscillator's schematic before it was resized and
  drawn: quadrature with the kit's mismatch at typical (bench quad; schematic;
  the feedback chain's second divider at rl = 4.5 µm as in the analog top,
  the quadrature divider's Q-pair dummy at W = 30 µm): on the row's 30
  seeds (`signoff sim signoff/slorq.toml quad --corner typical --samples
  30`, 2026-12-21, on the final tree) 3.09 ps at 3σ (mean 1.340 ps, sigma
  0.582 ps; the row's limit 4 ps); over 100 seeds (`--samples 100`, the
  same tree; seeds 1 to 30 the row's) mean 1.263 ps, sigma 0.590 ps, 3σ
  3.03 ps, the largest seed 2.90 ps. With 30 samples the 3σ figure
  scatters by about 0.3 ps from one draw to another, so the 100-seed
  figure is the steadier one. Nominal devices (quadrature_corners,
  `--samples 0`): 0.342 / 0.478 / 0.208 ps at typical / slow / fast.
- The whole sign-off run of 9a15b96 ran this bench with the dummy at its
  earlier W = 31 µm, which matched the second divider's clock input only
  with that divider's earlier 2.5 µm loads: 3.40 ps at 3σ (mean 1.482 ps,
  sigma 0.640 ps), nominal 0.608 / 0.754 / 0.300 ps. With 2.5 µm loads
  and W = 31 (attempt 4 as first run): 2.94 ps on the 30 seeds, 3.05 ps on
  100, nominal 0.296 / 0.289 / 0.224 ps. The earlier buffer gave 4.18 ps
  (30 seeds), the first cut 7.30 ps (docs/failures/quad-buffer-mismatch.md).
- Where the spread comes from (development runs named in the note): with
  the buffers' mismatch switched off, the other blocks' give 1.11 ps at 3σ
  (8 seeds; 2.23 ps with attempt 2's buffer): the divider's one-sided part
  is about halved. Within the buffer (24-buffer development runs, seed 1)
  the delay sigma is 0.475 ps (attempt 2's cell 0.672 ps), of which the
  self-biased inverter alone gives 0.524 ps, the pair 0.175 ps, the output
  inverter 0.162 ps; delay 186.6 ps.
- Cost: i_buf_ma 2.085 / 1.853 / 2.258 mA a buffer (bench div) against
  1.177 / 1.110 / 1.254 mA for attempt 2's: about 8.2 mW more at typical
  for the five buffers (an estimate, the feedback buffer taken to draw what
  a phase buffer draws; the loop bench's power with these buffers was not
  rerun in that note). Area a buffer: 177 µm² of MIM (352 before), 106 µm²
  of gate, 57 µm² of res_high_po.
- out swings −0.02 to 1.84 V into 150 fF, 20 to 80 % rise 53 ps, fall 41
  ps (the header's 24-buffer drive, typical, nominal).

**Quadrature divider (div2_cml, its default 2.5 µm loads)**: tails of 25
units of the iref diode (1.25 mA a latch); i_div2_ma 2.562 / 2.435 / 2.648
mA at 4.0 GHz. The Q pair carries a dummy of the next divider's clock
input (31 µm of NMOS gate; docs/failures/div-q-dummy-load.md). Input range
(bench div, 0.35 V peak a side; the phase buffers' pair loads it less than
attempt 2's couplings did): it divides from 0.5 GHz up to 7.5 / 6.5 / 10
GHz at typical / slow / fast (10 the sweep's top; attempt 2's buffers: 6.5
/ 5.5 / 8 GHz at 0.4 V), and at 4.0 GHz down to div2_amin_v = 0.04 / 0.02
/ 0.05 V peak a side (0.02 V the sweep's bottom). The smallest amplitude is lowest at slow because the latch pair oscillates alone (2.05 / 2.46 / 2.99 GHz at slow / typical / fast, development runs of the bench's circuit): a small input near twice that frequency locks it. The drawn oscillator's smallest single-ended peak at slow is 0.415 V (over vtune 0 V to vdd; 0.428 V over the sweep; the whole run of 12a11ab, the oscillator's section); the div2_cml header and the div bench still set their 0.35 V drive against 0.373 V, an earlier netlist's.

**Feedback divider (the second div2_cml, its buffer, div8_tspc): from the
present headers and the div bench's runs named below.**

- The second div2_cml takes rl = 4.5 µm loads (the default's 2.5 µm in
  the quadrature divider): with 2.5 µm the chain did not divide at 85 °C
  and 1.89 V at ff and tt, and at ff 85 °C 1.71 V in docs/pvt.md's table
  (docs/failures/pvt-div2-feedback-ff-hot.md; the temperature and supply
  section). Its clock input is the default's, so
  the load on the first divider's I pair, which the Q-pair dummy matches,
  is unchanged. Development runs of the div bench's nominal point (4.0
  GHz, 0.5 V peak, 22 ns, the second divider's loads alone varied): at ff,
  85 °C, 1.89 V, 3.0 µm did not divide, 3.5 µm did, 4.5 µm did (its
  output 1.178 to 1.867 V); at ss, −40 °C, 1.71 V, 4.5 µm gives 0.772 to
  1.683 V and at tt, 85 °C, 1.89 V 1.050 to 1.862 V. With the fix the div
  bench (`signoff sim signoff/slorq.toml div --corner X`, and model/pvt.py's
  div decks at each of the 12 combinations of the temperature and supply
  section; development runs, 2026-12-21; schematic) ended without an error
  at every corner and combination, and the nominal point divides by 32 at
  each; the quadrature divider's figures at signoff's corners are those
  before it (i_div2_ma 2.56171 before, 2.56167 mA after, typical).
- div8_tspc: three TSPC ÷2 stages and an output inverter, and a reset
  release latch (docs/failures/loop-pvt-ff-hot.md): the first stage
  leaves its reset only in a low phase of its clock. Without it, at ff,
  85 °C, 1.89 V a release late in a high phase left the first stage at
  mid-rail and put two edges on fb 0.53 ns apart, and the transistor loop
  did not lock; with it a development deck of the block alone (each
  stage's dynamic node preset discharged) gave a whole first period
  (8.000 ns) in every one of 90 releases at that combination and of 50 at
  each of signoff's three corners (analog/div8_tspc.spice's header;
  schematic). In the analog top a release shortly before a rising edge of
  the clock still gives a short first period or extra edges (above). The
  div bench clocks a separate one from a pulse source up to div8_fmax_ghz
  = 6 / 5 / 8 GHz (1.0 GHz in the loop), i_div8_ua 62.4 / 60.9 / 63.3 µA
  (development runs with the latch, 2026-12-22, as the header gives them;
  schematic); the chain divides by 32 through the
  feedback buffer at every corner, and in the whole run of 12a11ab the
  loop bench's first feedback period, at its one release phase, was a
  whole one at every corner (above).
- benches/quad.sp instantiates its own second divider with rl = 4.5, as
  the analog top does; the quadrature figures above are of that deck.

**Device voltages** (benches div and quad print them and judge none; the
largest |V| between gate and source, gate and drain, gate and bulk, drain
and source, typical / slow / fast). The whole run of 12a11ab, bench quad
(nominal devices, 12 to 20 ns; extracted layout (oscillator), schematic
(the dividers and buffers); the second divider at rl = 4.5 µm,
div8_tspc's clock-input load Mcap and its reset release latch, whose
nodes benches/quad.sp reads, as the analog top has them):

| block | gs | gd | gb | ds |
|---|---|---|---|---|
| the five cml2cmos | 1.810 / 1.722 / 1.898 | 1.810 / 1.722 / 1.898 | 1.810 / 1.722 / 1.911 | 1.838 / 1.748 / 1.931 |
| the two div2_cml | 1.491 / 1.446 / 1.519 | 1.491 / 1.446 / 1.519 | 1.797 / 1.682 / 1.911 | 1.174 / 1.176 / 1.101 |
| div8_tspc, the latch included | 1.919 / 1.822 / 2.020 | 2.048 / 1.946 / 2.145 | 1.982 / 1.884 / 2.073 | 2.010 / 1.897 / 2.126 |

div8_tspc's figures equal, within 1 mV, those of the div bench before the
latch (`signoff sim signoff/slorq.toml div --corner X`, 2026-12-21,
schematic, the nominal point, 6 to 22 ns: 1.919 / 2.049 / 1.983 / 2.010 V
at typical, 1.823 / 1.947 / 1.885 / 1.897 V at slow, 2.021 / 2.146 /
2.074 / 2.126 V at fast) and those that analog/div8_tspc.spice's header
gives from the div bench with the latch (development runs of 2026-12-22):
the latch's terms are not the largest. In the div runs of 2026-12-21 the
buffers gave 1.811 / 1.723 / 1.901 V (gs) and 1.839 / 1.749 / 1.931 V
(ds).

The rating the benches state is 1.95 V, SkyWater's SKY130 device
documentation (benches/div.sp, as benches/osc.sp). The buffers and the
dividers of CML are within it at every corner. The buffers' drain-source
figure was 1.959 V at fast (1.869 / 1.780 at typical / slow): the feedback
buffer's output fck, which carried only its wire and the divider's clock
gates, was kicked past the supply at each falling edge by the output
devices' gate-drain capacitance; div8_tspc now carries an NMOS gate (W 24,
L 1) on its clock input as a load, which brings it to 1.931 V
(docs/failures/device-voltage-beyond-rails.md, docs/failures/div8-tspc-device-voltage.md;
the quadrature with it: 3.10 ps at 3σ over the row's 30 seeds, mean 1.333
ps, σ 0.589 ps; nominal 0.342 / 0.477 / 0.207 ps; bench quad, schematic,
2026-12-21). **div8_tspc is over the rating at typical and fast** (within
it at slow): every dynamic node of its stages, and each stage's output,
goes 0.1 to 0.24 V past the rails at the clock's edges. Not fixed: the
attempts within the TSPC stage (slower clock edges, a stronger output
pull-up, a keeper, MOS loads on every node) stayed over at fast; static
stages, which the specification's TSPC divider excludes, were tried in
development decks and stayed over at fast or no longer divided at 3 GHz
at slow. The overshoot of a node is set by how slow its edges are against
its driver (a fan-out of about 5 for 0.06 V past a rail at fast), and
loading every node of the stage that far slows it by as much
(docs/failures/div8-tspc-device-voltage.md). Left open.

### Bias and loop filter (bias, lf) — schematic

The bias block is resistor-referenced (res_high_po, Vgs over R) with a
start-up, and mirrors one current to each block that needs one (the
README's table of blocks and ports lists its outputs). The loop filter is
third-order passive, res_high_po and cap_mim_m3_1, with b = tau2/tau3 = 20
set for peak phase margin ("Design of a Phase Locked Loop for a Low Power
Transceiver", chapter "Loop Filter"), designed for 200 µA with a planning KVCO of 120 MHz/V and a 0.30 pF varactor load, and re-derived since for the drawn oscillator's load on vtune.

Its values now (bench lf, AC analysis, `signoff sim signoff/slorq.toml lf
--corner X`, as `analog/lf.spice`'s header gives them; typical, slow /
fast in brackets; schematic; the whole run of 12a11ab did not run the lf
bench, which no row uses): R1 13.96 kΩ (16.29 / 11.66; res_high_po_1p41,
59.4 µm), C1 27.28 pF (30.60 / 24.12), C2 0.527 pF (0.595 / 0.463; a 16
µm square MIM), R3 3.04 kΩ (3.54 / 2.55; 12 µm), C3 0.054 pF (0.063 /
0.046; a 5 µm square MIM); zero 0.418 MHz, poles 20.0 and 1069 MHz with
the output unloaded (the third pole is set by the varactors' load, about
45 MHz with it); |Zf| unloaded at 125 / 250 / 375 MHz 2144 / 1061 / 687
Ω. Why: the drawn oscillator's extraction puts its varactors' n-well
junction to the substrate and its larger varactors on vtune, and the
whole run of 12a11ab's model bench reads that load (c_load_pf, at 0.9 V)
as 0.961 / 0.928 / 0.995 pF at typical / slow / fast (0.609 / 0.581 pF on
the schematic oscillator before). With the filter before (R3 33.15 µm, C3
10 µm, C2 18.8 µm) the model bench on the drawn oscillator read a worst
margin of 49.1 / 47.7 / 49.3°, under the 50° row (development runs, the
header's): the third pole R3 (C3 + load) sat near 17 MHz and b had fallen
to about 14. So R3 was cut to 12 µm, the drawn C3 to a 5 µm square and C2
to a 16 µm square. On this filter the whole run of 12a11ab gives, with
the load, |Zf| at 1 / 2 / 3 fref of 720 / 263 / 131 Ω at typical, 611 /
205 / 99 Ω at slow, 789 / 317 / 166 Ω at fast (the loop bench's zf1_ohm
to zf3_ohm at its locked vtune), and the model bench's worst margin over
every band 56.6 / 56.7 / 55.0° (the loop model's section).

The filter before it, for the record (the oscillator's schematic, before
it was drawn): C2 0.726 pF (0.818 / 0.639), R3 7.91 kΩ (9.23 / 6.61;
33.15 µm of res_high_po_1p41), C3 0.209 pF (0.237 / 0.182; a 10 µm square
MIM); zero 0.418 MHz, poles 12.2 and 128 MHz with the output unloaded;
|Zf| unloaded at 125 / 250 / 375 MHz 941 / 301 / 142 Ω. R3 and C3 had
been cut from 9.26 kΩ (39 µm) and 0.424 pF (14.35 µm square)
for the oscillator's larger load on vtune
(docs/failures/lf-phase-margin-varactor-load.md): the redrawn varactors
load vtune with 0.609 / 0.581 pF at typical / slow against 0.391 / 0.370,
so C3 with the load rose from 0.815 to 1.033 pF at typical, the third pole
and b = 1 + C1/(C2 + C3) fell with it, and the model bench's worst phase
margin over the bands fell to 51.2° (typical) and 50.9° (slow) against the
50° row (development runs, `signoff sim signoff/slorq.toml model --corner
X`, 2026-12-21; model). With the new values, model/bands.py over every band
on those runs' parameters: worst margin 54.4° (typical) and 54.5° (slow),
bandwidth 2.26 to 3.27 MHz and 1.56 to 3.02 MHz (model). Tried on the same
parameters and not kept: R3 alone at 0.7 of its value (53.1 / 53.4°), C3
at 0.25 pF with R3 unchanged (53.2 / 53.5°), C3 at 0.10 pF with R3 at 0.7
(56.5 / 56.9°, but 1.53 MHz at slow, too near the 1.5 MHz row). The
varactor is now about three quarters of C3 with the load, so the third
pole moves with vtune as the load does; the model takes the load against
vtune as measured. The notes give typical and slow figures only; the whole run of 49b2a2a
ran the model bench on that filter at all three corners (worst margin
54.4 / 54.5 / 53.6°; model).

With the oscillator's measured KVCO and the pump's 30 µA a code, the
pump-current table sets a code for each band (the logic's section), now
regenerated on the drawn oscillator's typical parameters. The
transistor loop's phase step is taken towards the middle of the tuning
range (docs/failures/loop-step-below-range-at-code-15.md).

### Supply and package (pll_analog) — schematic, with estimated package and substrate

The analog top (`analog/pll_analog.spice`) has two supply pairs and a
substrate port (added ports: the README's table of blocks and ports):

- vdda / vssa, the oscillator's pair: the oscillator, the coil's substrate
  returns, the first div2_cml (the tank's load) and the loop filter's
  ground, so that vtune is held against the ground the oscillator sees;
  about 6 mA. vdd / vss, the rest: bias, PFD, pump, the four phase buffers,
  the feedback divider, its buffer, div8_tspc and retime; about 10 mA, and
  all the switching at the reference's harmonics. The split keeps that
  switching off the oscillator's pair: the complementary core hangs from
  vdda directly, and its frequency moves about 100 MHz/V with its own
  supply, 1.4 times its tuning gain (docs/spur.md's tone runs).
- sub, the die's back. The pairs' ground ties reach it through about 300 Ω
  each (a spreading resistance for 10 Ω cm and ties spread over 150 µm:
  an estimate, the kit here gives no figure, and no substrate extraction
  was made); the loop bench takes it to the board's ground through the
  package's exposed pad (10 Ω). Fed through the four bond wires alone the
  chip had no defined common level at the start: the operating point's
  held nodes left 2.7 mA in the wires, and the first step threw every node
  about −13 V against the board (docs/failures/loop-supply-floating-start.md).
- Package, as the loop bench draws it (benches/loop.sp): the board's 1.8 V
  plane to four pins, one bond wire each, 1 nH and 50 mΩ (about 1 mm of
  25 µm gold).
- On-chip decoupling (pll_supply): 39 footprints of 30 × 30 µm, each a
  cap_mim_m3_1 and a cap_mim_m3_2 stacked (2 × 1.818 pF at typical),
  37,100 µm²: 101.8 pF on vdd / vss (80.0 pF through 4.7 Ω, 21.8 pF through
  0.2 Ω) and 40.0 pF on vdda / vssa (32.7 pF through 6.8 Ω, 7.27 pF through
  0.3 Ω). The series resistors, about sqrt(L/C) of each pair's 2 nH loop
  against its bank and drawn as the plates' metal-1 connections, damp the
  resonance that a bare bank would ring at the reference's harmonics:
  computed from the element values at typical, vdd / vss resonates at 353
  MHz (2.8 fref; peak 9.0 Ω, Q 1.2) and vdda / vssa at 563 MHz (4.5 fref;
  peak 14.2 Ω, Q 1.25); undamped they would peak at 66 and 125 Ω. Each
  block takes its supply and ground from its pair's pads through a trunk of
  its own (metal 4, lengths assumed on each line).
- Figures (of the design before the oscillator was drawn and the filter
  re-derived; the whole run of 12a11ab's loop benches, on this supply,
  print the power alone, 37.85 mW at typical: the closed loop's section;
  the development loop run at typical with this supply and the smooth reference, `signoff sim signoff/slorq.toml loop --corner typical`,
  2026-12-21; extracted layout (pump), schematic (other blocks); the
  closed loop's section): 16.07 mA from the board (28.92 mW); across the
  oscillator's core 1.7978 V mean, 10.2 mV peak to peak, 50 / 47 / 41 µV
  at 1 / 2 / 3 fref; across the VDD / VSS pads 1.7990 V mean, 27.0 mV peak
  to peak, 0.78 / 2.29 / 3.25 mV at 1 / 2 / 3 fref. The tank's frequency
  per mV of ripple (tone runs of 5 mV at 125 / 250 / 375 MHz on one pin's
  wire, development runs at typical, docs/spur.md): 108 / 104 / 92 kHz/mV
  on VDDA, 18.6 / 14.0 / 9.2 kHz/mV on VDD, which reaches the oscillator
  through the bias block's mirrors. These supply figures were not taken at
  slow and fast; the whole runs' loop benches since 9a15b96 (12a11ab's
  among them) run every corner on this supply and print its power alone.

## The loop model over every band — model, bench model

The whole run of 12a11ab (`.ci/run` on a clean clone, 2026-12-22), bench
model at each corner, on the present design: the drawn oscillator's and
the drawn pump's extractions, the re-derived filter, the pump table of
codes 9 to 14 (the logic's section); model, from block runs on
extracted layout (pump, oscillator), schematic (other blocks):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| bw_min_mhz (band, vtune, KVCO) | 2.277 (band 8, 0.78 V, 63.3 MHz/V) | 1.621 (band 5, 1.40 V, 63.7) | 2.521 (band 11, 0.94 V, 63.5) | ≥ 1.5 |
| bw_max_mhz (band, vtune, KVCO) | 3.154 (band 6, 0.42 V, 92.4) | 3.088 (band 3, 1.04 V, 96.9) | 3.148 (band 9, 0.56 V, 81.3) | ≤ 4 |
| pm_min_deg (band, vtune) | 56.63 (band 6, 0.40 V) | 56.73 (band 3, 0.40 V) | 55.05 (band 8, 0.40 V) | ≥ 50 |
| lock_time_us (122 / 125 / 128 MHz) | 7.622 (7.622 / 6.639 / 6.124) | 7.868 (7.868 / 5.407 / 5.468) | 7.901 (7.901 / 5.743 / 6.718) | ≤ 10 |
| band at 125 MHz (the logic on the model), its code | 6, 11 | 3, 10 | 9, 12 | |
| points of the band sweep judged (model_points) | 241 | 204 | 281 | |
| bias block into the pump / the oscillator (µA) | 20.33 / 101.5 | 17.34 / 86.6 | 24.62 / 123.1 | |
| tuning pole-zero pair fz / fp (MHz) | 42.2 / 30.7 | 33.3 / 25.2 | 54.4 / 37.9 | |
| pump code 8 (µA), worst UP/DN mismatch (%) | 243.0, 0.10 | 205.9, 0.18 | 295.3, 0.24 | |
| pump's gain on a moving output, share of its DC current (least, greatest) | 0.95, 1.05 | 0.75, 1.06 | 0.93, 1.03 | |
| pump's output capacitance beside C2 (pF) | 0.255 | 0.274 | 0.239 | |
| PFD reset pulse (ps), retiming window (ps) | 302.1, 609.4 | 399.4, 843.8 | 240.8, 480.5 | |
| oscillator's load on vtune, c_load_pf (pF) | 0.961 | 0.928 | 0.995 | |
| oscillator's settling after en (ns) | 11.1 | 11.3 | 28.4 | |

Every row of the model is met at every corner: the least bandwidth 1.621
MHz at slow (band 5 at the top of its sweep, where the pump's gain on a
moving output, 211 µA, is 0.82 of its DC current at code 10), the
greatest 3.154 MHz at typical, the least margin 55.05° at fast, the worst
lock time 7.901 µs at fast (122 MHz). The bench times are in "Run times".
The tables that follow (model/bands.py) were not made on this run: they and the paragraph after them are the record of the model bench's
runs on the tree of a170df8 (the oscillator's schematic with the earlier
varactor groups, the loop filter with R3 9.26 kΩ and C3 0.424 pF, the
table of codes 10 to 14).

Bench `model` (`python3 model/characterise.py model`) at each corner runs
the block benches through signoff's models and netlists (the oscillator
sweep with vtune through the filter's output, every pump code's UP and DN
currents, the filter's R and C, the PFD's reset pulse, the retiming window,
the oscillator's settling, its load on vtune and its tuning pole-zero
pair), writes the corner's parameters (`params.json`, and the real-number
models' include), and prints the loop model's bandwidth and margin over
every band and every tuning voltage at which that band lies inside 3.904 to
4.096 GHz, with the table's code for that band, and the lock time of the
logic on the real-number models at 122, 125 and 128 MHz, band search
included. The earlier runs, kept as their record: `signoff sim signoff/slorq.toml model --corner X` at each corner on the tree of a170df8 (the oscillator with accumulation-mode
varactors, the redrawn pump's extraction, the PFD with its 299 ps reset
pulse); the bandwidths and margins below are model/bands.py's rows on those
runs' parameters with the table that the same typical run gave
(regmap/pump_table.json, model/pump_table.py); the lock times were those of the whole run of then. Model, from extracted layout (pump), schematic (other blocks):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| bw_min_mhz | 2.31 (band 4) | 1.63 (band 4) | 2.29 (band 8) | ≥ 1.5 |
| bw_max_mhz | 3.11 (band 5) | 2.93 (band 1) | 3.38 (band 9) | ≤ 4 |
| pm_min_deg | 56.6 | 55.9 | 54.6 | ≥ 50 |
| band at 125 MHz (the logic on the model), its code | 7, 12 | 2, 11 | 12, 13 | |
| bias block into the pump / the oscillator (µA) | 20.33 / 101.5 | 17.34 / 86.5 | 24.62 / 122.9 | |
| tuning pole-zero pair fz / fp (MHz) | 25.3 / 22.6 | 20.2 / 18.4 | 32.8 / 28.8 | |
| pump code 8 (µA), worst UP/DN mismatch (%) | 243.0, 0.10 | 205.9, 0.18 | 295.3, 0.24 | |
| pump's gain on a moving output, share of its DC current (least, greatest) | 0.96, 1.05 | 0.76, 1.06 | 0.95, 1.03 | |
| pump's output capacitance beside C2 (pF) | 0.255 | 0.274 | 0.239 | |
| PFD reset pulse (ps), retiming window (ps) | 299.3, 586 | 399.9, 809 | 239.0, 445 | |
| oscillator's load on vtune (pF) | 0.391 | 0.370 | 0.407 | |

The loop's Icp is the pump's charge per cycle against phase error on a
moving output (benches/char_cp_gain.sp: the PFD into the pump into the
filter, ±100 ps, at seven tuning voltages and the codes the table uses),
not its DC current, and KVCO is the slope of a spline through the
oscillator's sweep. The table (model/pump_table.py from the typical
parameters, each band judged over its whole sweep, its least loop gain
times 0.6202 and its greatest times 1.3229, the factors that the three
corners' runs give) holds codes 10 to 14; no band needs code 15, so every
band has a code or more to spare upwards. By band, over the points at
which the band lies inside 3.904 to 4.096 GHz at that corner ('-': none):

| band | code | typical: bw (MHz), least margin (deg) | slow | fast |
|---|---|---|---|---|
| 0 | 10 | - | 2.21 to 2.73, 56.4 | - |
| 1 | 11 | - | 1.77 to 2.93, 55.9 | - |
| 2 | 11 | - | 1.73 to 2.86, 56.2 | - |
| 3 | 11 | 2.36 to 2.46, 56.6 | 1.68 to 2.81, 56.4 | - |
| 4 | 11 | 2.31 to 2.93, 56.7 | 1.63 to 2.75, 56.6 | - |
| 5 | 12 | 2.47 to 3.11, 56.6 | 1.74 to 2.73, 57.6 | - |
| 6 | 12 | 2.43 to 3.02, 56.6 | - | - |
| 7 | 12 | 2.39 to 2.94, 56.6 | - | - |
| 8 | 12 | 2.34 to 2.87, 56.7 | - | 2.29 to 2.80, 54.6 |
| 9 | 13 | 2.61 to 3.04, 57.0 | - | 2.42 to 3.38, 54.9 |
| 10 | 13 | 2.55 to 2.62, 58.6 | - | 2.38 to 3.30, 54.8 |
| 11 | 13 | - | - | 2.34 to 3.23, 54.7 |
| 12 | 13 | - | - | 2.30 to 3.15, 54.6 |
| 13 | 14 | - | - | 2.42 to 3.31, 54.9 |
| 14 | 14 | - | - | 2.55 to 3.24, 55.9 |
| 15 | 14 | - | - | 2.74 to 3.17, 57.0 |

The least bandwidth, 1.63 MHz at slow, is band 4 at the top of its sweep
(1.4 V, 55.4 MHz/V), where the pump's gain on a moving output is 238 µA
against 283 µA of DC current at code 11 (0.84; the UP current's DC
compliance loss there is 4.3 %, so most of the drop is the moving output's;
not analysed further); the least margin, 54.6°, is band 8 at the bottom of
its sweep at fast. Before this oscillator the
model's narrowest bandwidth on the pump's real gain was 0.77 MHz at slow
(band 4 at 1.4 V, 17.6 MHz/V) and its widest 4.46 MHz, both rows missed
(docs/failures/vco-kvco-flatness.md, docs/failures/model-pump-gain-and-slope.md).

## The closed loop on transistors — extracted layout (pump, oscillator), schematic (other blocks), bench loop

The whole run of 12a11ab (`.ci/run` on a clean clone, 2026-12-22), bench
loop at each corner; extracted layout (pump, oscillator), schematic (other
blocks): the drawn oscillator's extraction beside the pump's, the filter
re-derived for its load, the pump table and typical parameters
regenerated on it, the retiming flop redesigned, div8_tspc with its reset
release latch, the package supply and the smooth reference of "Supply and
package"; preset bands 6 / 3 / 9 and codes 11 / 10 / 12 at typical / slow
/ fast (`benches/loop_presets.json`); the loop deck on KLU. The
characterisation of the preset band gives the model's loop at that point:
bandwidth 2.68 / 2.56 / 2.73 MHz, margin 59.5 / 59.5 / 57.7°. The step
was taken with the reference leading at every corner (lock voltages under
0.9 V).

| figure | typical | slow | fast |
|---|---|---|---|
| vt0_v (lock voltage, after 2 first runs; preset) | 0.884 (0.899) | 0.663 (0.674) | 0.798 (0.820) |
| fb_first_period_ns (the check against 32 oscillator cycles) | 7.998 | 7.996 | 7.998 |
| locked | 1 | 1 | 1 |
| phase_error_ps / pe_pp_ps (rows ≤ 100; stretch ≤ 40) | 13.17 / 3.68 | 16.75 / 3.86 | 14.06 / 4.04 |
| fosc_err_ppm | 14.4 | 15.3 | 15.3 |
| spur_dbc (formula; k = 1 / 2 / 3) | −80.95 (−80.95 / −94.53 / −105.26) | −77.42 (−77.42 / −89.93 / −98.02) | −85.38 (−85.38 / −97.00 / −108.55) |
| spur_fft_dbc (k = 1 / 2 / 3) / spur_phase_dbc | −81.96 (−81.96 / −85.21 / −85.73) / −83.41 | −78.09 (−78.09 / −83.55 / −85.52) / −78.86 | −83.02 (−84.11 / −83.35 / −83.02) / −84.59 |
| vt_lock_v, kvco_lock_mhz_v | 0.883, 74.5 | 0.660, 75.9 | 0.798, 69.7 |
| \|Zf\| at 1 / 2 / 3 fref (Ω) | 720 / 263 / 131 | 611 / 205 / 99 | 789 / 317 / 166 |
| power_mw (from the board's source; row ≤ 40 at typical) | 37.85 | 30.34 | 47.31 |
| settle_us / overshoot_pct (model at the same point) | 0.850 / 15.9 (0.909 / 17.9) | 1.014 / 15.2 (1.049 / 16.2) | 0.742 / 20.4 (0.772 / 21.5) |
| settle_err_pct / overshoot_err_pct (rows ≤ 20) | 6.97 / 12.33 | 3.42 / 6.89 | 4.07 / 5.17 |
| gain_est_ratio (row 0.85 to 1.15), bw_est_mhz against model_bw_mhz | 1.073, 2.88 / 2.68 | 1.061, 2.72 / 2.56 | 0.999, 2.73 / 2.73 |
| pump_gain_ua (pump_gain_small_ua), pump_offset_fc, model_icp_ua (model_icp_dc_ua) | 323.5 (348.3), −6.31, 345.0 (334.1) | 250.5 (277.8), +1.95, 266.0 (257.4) | 434.2 (452.8), −7.30, 450.5 (442.8) |
| charge_vco_pc (into the tuning input over the run) | 0.017 | 0.004 | 0.093 |
| closed loop: points, iterations a point, ms a point | 285,050, 3.08, 5.38 | 333,552, 3.03, 5.30 | 240,332, 3.24, 5.57 |
| bench wall time | 1787 s | 2017 s | 1612 s |

Every loop row is met at every corner, the stretch rows too (phase error
16.75 ps at worst against 40; spur −77.42 dBc formula and −78.09 dBc
spectrum at worst, at slow, against −45), and the agreement rows
(settle_err 6.97 %, overshoot_err 12.33 %, gain_est_ratio 1.073, each at
typical at worst). Against the whole run of 49b2a2a (the oscillator's
schematic before it was resized and drawn, the filter before): the phase
error fell from 26.51 / 13.33 / 19.26 ps to 13.17 / 16.75 / 14.06 ps;
the formula's spur rose from −91.01 / −83.62 / −89.38 to −80.95 / −77.42
/ −85.38 dBc and the spectrum's from −80.37 / −81.08 / −82.54 to −81.96 /
−78.09 / −83.02 dBc (the filter's |Zf| at fref, with the load, is 1.6 to 2.1 times what it was, 404 / 285 / 495 Ω then); the power rose from 37.12 / 30.15 /
46.93 to 37.85 / 30.34 / 47.31 mW; the agreement was settle_err 0.93 /
4.30 / 0.01 %, overshoot_err 8.82 / 6.73 / 5.44 %, gain_est_ratio 0.951 /
1.073 / 1.001. Why each moved was not traced beyond the filter's |Zf|.

The whole run of 49b2a2a, for the record (`.ci/run` on a clean clone,
2026-12-22; the oscillator's schematic with the redrawn varactors and the
filter before its re-derivation, the differential phase buffers, the
package supply, the smooth reference, the PFD with the holders of its
series stacks (reset pulse 302 ps) and div8_tspc with the load on its
clock input and without its release latch; preset bands 7 / 2 / 12 at
typical / slow / fast; the loop deck on KLU; extracted layout (pump),
schematic (other blocks)):

| figure | typical | slow | fast |
|---|---|---|---|
| vt0_v (preset lock voltage) | 1.180 | 0.819 | 1.112 |
| locked | 1 | 1 | 1 |
| phase_error_ps / pe_pp_ps | 26.51 / 4.77 | 13.33 / 3.83 | 19.26 / 4.32 |
| spur_dbc (formula) | −91.01 | −83.62 | −89.38 |
| spur_fft_dbc / spur_phase_dbc | −80.37 / −80.42 | −81.08 / −82.68 | −82.54 / −83.22 |
| power_mw (from the board's source) | 37.12 | 30.15 | 46.93 |
| settle_us / overshoot_pct | 0.908 / 20.0 | 1.006 / 16.3 | 0.769 / 23.0 |
| settle_err_pct / overshoot_err_pct | 0.93 / 8.82 | 4.30 / 6.73 | 0.01 / 5.44 |
| gain_est_ratio (loop gain against the model's) | 0.951 | 1.073 | 1.001 |
| closed loop: points, ms a point | 282,823, 4.94 | 333,162, 4.92 | 239,306, 5.19 |
| bench wall time | 1669 s | 1875 s | 1488 s |

49b2a2a against the run of dfc5311 (the design before 49b2a2a's PFD and divider changes, the same
run on a clean clone, 2026-12-21): phase_error_ps 23.43 / 12.58 / 17.62,
spur_dbc −90.52 / −83.62 / −88.08, spur_fft_dbc −84.11 / −85.78 / −79.51,
power_mw 36.59 / 29.68 / 46.35 (the clock-input load's charge, about 0.5
mW), settle_err_pct 1.73 / 1.80 / 0.14, overshoot_err_pct 8.62 / 5.23 /
6.25; its closed loops ran at 8.17 / 8.34 / 8.50 ms a point (2638 / 3128 /
2371 s a bench), the machine slower that hour. The phase error moved by
+3.1 / +0.8 / +1.6 ps; why was not traced (the PFD's net charge in lock
at code 15 is within 0.1 fC of the design before on the pfd bench).

The tables and text below are of the earlier runs, kept as their record.


Bench `loop` (`python3 model/characterise.py loop`): at its corner, the
band that the logic on the model picks at 125 MHz there (committed in
`benches/loop_presets.json` by its generator `model/loop_presets.py`, `make
loop-presets`, from model bench runs) with the pump code that the register
table gives that band; a characterisation of what sets the loop at that
band alone (the oscillator's sweep of that band, the pump's per-code
currents, the filter and the tuning input: 50 to 115 s on two
processes in the sign-off run of 8e66731, against 12 to 14 minutes on
four for the model bench's whole characterisation); then the whole transistor deck (the pump's the drawn layout's
extraction, wired by
`analog/pll_analog.spice` with its wire loads; the reference a 125 MHz
pulse with 100 ps edges through 200 Ω, now a smooth source of the same
edges; each phase into 150 fF; the supply ideal in the runs tabled below,
now the board, bond wires and decoupling of the supply section), vtune and
every filter node at that band's lock voltage, the oscillator's slow nodes
preset from a settling run, and the reference placed a tenth of a period
from the feedback from the first edge pair on: a pure phase step. Its
direction is towards the middle of the tuning range: from a lock voltage
below 0.9 V the reference leads (UP first, vtune rises), from 0.9 V up the
feedback leads; the step's first pulses move vtune by about 0.3 to 0.4 V
at code 15, and a step towards the near edge left the range
(docs/failures/loop-step-below-range-at-code-15.md). No logic acts in this run (the codes are levels). The stop time is
the model's 2 % settling time plus a fifth (the agreement rows' limit),
plus the 32 final reference cycles that the figures read; 5 ps a step (50
a 4.0 GHz cycle), trap. (The 943f8ab run below had the whole
characterisation and twice the model's settling time.)

**The loop on this design** (the oscillator with accumulation-mode
varactors, the cascode-switched pump drawn in its second cut, the PFD with
its 299 ps reset pulse, the table of codes 10 to 14): `signoff sim
signoff/slorq.toml loop --corner X` on the tree of a170df8 (the three
corners at once, with other runs beside them: the machine's load 6 to 12),
extracted layout (pump), schematic (other blocks). The whole run of
32c2210 (`.ci/run` on a clean clone, the same netlists) gave every figure
of this table the same to the printed digit; its loop benches took 2771 /
2935 / 2469 s (closed loops 40.8 / 44.2 / 35.8 minutes):

| figure | typical | slow | fast |
|---|---|---|---|
| preset | band 7, code 12, vt0 1.227 V (1.245 V after 2 first runs) | band 2, code 11, vt0 0.864 V (0.873 V after 2 first runs) | band 12, code 13, vt0 1.170 V (1.194 V after 2 first runs) |
| step direction, tstop_us (from the step) | feedback leads, 1.411 | reference leads, 1.615 | feedback leads, 1.171 |
| locked | 1 | 1 | 1 |
| fosc_err_ppm, pe_pp_ps | 19.0, 4.65 | 17.1, 4.31 | 19.3, 4.89 |
| phase_error_ps (row ≤ 100; stretch ≤ 40) | 31.63 | 4.85 | 24.14 |
| spur_dbc, spur_fft_dbc, spur_phase_dbc (rows ≤ −40) | −94.42, −81.86, −82.44 | −85.15, −81.49, −82.42 | −89.75, −82.67, −83.80 |
| vt_lock_v, kvco_lock_mhz_v | 1.245, 70.6 | 0.871, 78.9 | 1.195, 68.0 |
| power_mw (row ≤ 40 at typical) | 28.58 | 23.87 | 35.47 |
| settle_us, overshoot_pct (model) | 0.894, 19.27 (0.895, 18.45) | 1.003, 17.83 (0.998, 18.09) | 0.741, 21.78 (0.741, 21.12) |
| settle_err_pct, overshoot_err_pct (rows ≤ 20) | 0.10, 4.24 | 0.51, 1.48 | 0.05, 3.03 |
| gain_est_ratio, bw_est_mhz, model_bw_mhz | 1.023, 2.86, 2.80 | 0.995, 2.82, 2.84 | 1.030, 3.09, 3.00 |
| pump_gain_ua (within 150 ps), pump_offset_fc, model_icp_ua (DC) | 340.9 (379.5), −7.92, 372.9 (364.5) | 273.2 (293.2), −0.93, 290.8 (283.1) | 449.9 (492.3), −8.27, 483.8 (479.7) |
| charge_vco_pc (into the tuning input over the run) | 0.004 | 0.000 | 0.006 |
| closed loop: points, wall (development runs / whole run) | 284,357, 51.7 / 40.8 min | 325,321, 55.8 / 44.2 min | 236,031, 45.8 / 35.8 min |
| whole bench, wall (development runs / whole run) | 3476 / 2771 s | 3741 / 2935 s | 3203 / 2469 s |

The spur_fft_dbc and spur_phase_dbc figures of this table were set at
every corner by a line at 2 fref that was the simulator's, not the
circuit's (the spur account at the end of this section).

Every loop row is met at every corner, and the stretch rows too: the
static phase error is 31.6 / 4.8 / 24.1 ps (the stretch row's 40 ps; 61.8 /
78.0 / 57.3 ps with the earlier pump and drawing). It is the pump's charge
offset in lock over its gain: −7.9 / −0.9 / −8.3 fC a cycle (pump_offset_fc,
from the record) against 341 / 273 / 450 µA; the PFD bench's held-output
figure at code 15 (about −10 to −17 fC, the pump's section) is larger than
what the loop sees at its own code and lock voltage. The transistor loop's
gain from its own step response is 1.023 / 0.995 / 1.030 of the model's
(bandwidth 2.86 / 2.82 / 3.09 MHz against the model's 2.80 / 2.84 / 3.00
MHz), so the agreement rows (0.10 / 0.51 / 0.05 % settling, 4.2 / 1.5 /
3.0 % overshoot) stand on a model whose pump gain is the moving output's
(pump_gain_ua against model_icp_ua within 8 %, the loop's gain against the
model's within 3 %).

Read as a designer reads the lock transients (the figures of the
records, phase error against the model's response to the same step, in
ps, at 0.4 / 0.6 / 0.8 / 1.0 / 1.2 / 1.4 µs): at slow the record reads
−116.7 / −59.3 / −35.7 / −21.0 / −11.8 / −6.3 against the model's −118.1 /
−61.9 / −37.4 / −22.6 / −13.6 / −8.2, so its tail is the loop's own slow
settling through the filter's zero (R1 C1, about 0.5 µs at slow: a time
constant of about 0.4 µs is what the record shows) on top of the 4.8 ps
offset, not a drift; at typical 158.3 / 90.9 / 56.6 / 40.5 / 33.3 / 29.8
against 129.7 / 65.1 / 30.4 / 14.1 / 6.6 / 3.0, the record the model's
response plus about 27 to 30 ps of offset from 0.6 µs on; at fast 154.7 /
68.5 / 34.3 / 24.8 / 22.1 / 22.1 against 130.0 / 46.6 / 12.9 / 3.1 / 0.9 /
0.9, the same with about 21 ps. (With the earlier pump the slow record's
tail rose from 30 to 78 ps over 0.4 to 1.4 µs: its offset, −22 fC a
cycle, grew as vtune settled.) `make loop-range` (122 and 128 MHz) on 49b2a2a's design: see the end of this section.


Lock transients (generated by benches/loop.py's plot from the records of
the whole sign-off run of 12a11ab, .ci/run on a clean clone, copied by
`make plots`' commands; vtune faint with its mean over each reference
period; the PFD's per-cycle phase error, feedback after reference
positive; extracted layout (pump, oscillator), schematic (other blocks)):

![lock transient, typical](docs/img/lock_typical.png)

![lock transient, slow](docs/img/lock_slow.png)

![lock transient, fast](docs/img/lock_fast.png)

**Earlier runs, on the earlier pump, drawing and oscillator** (kept for
the record):

The sign-off run, `.ci/run` on a clean clone of 8e66731 (an empty HOME, 8
cores; the loop deck's device bypass off, the oscillator's settling run 200
ns; otherwise the tree of 379b50e: the characteriser on the bias block's
currents, code 15 in every band, the drawn pump); extracted layout (pump),
schematic (other blocks):

| figure | typical | slow | fast |
|---|---|---|---|
| preset | band 6, code 15, vt0 0.692 V (0.716 V after 2 first runs) | band 2, code 15, vt0 0.726 V (0.740 V after 2) | band 11, code 15, vt0 0.786 V (0.826 V after 2) |
| step direction, tstop_us (from the step) | reference leads, 1.347 | reference leads, 1.451 | reference leads, 1.216 |
| locked | 1 | 1 | 1 |
| fosc_err_ppm, pe_pp_ps | 18.7, 4.77 | 18.2, 4.59 | 5.3, 2.85 |
| phase_error_ps (row ≤ 100; stretch ≤ 40) | 61.82 | 78.03 | 57.28 |
| spur_dbc, spur_fft_dbc, spur_phase_dbc (rows ≤ −40) | −84.93, −81.33, −82.87 | −81.44, −81.78, −82.33 | −83.54, −79.27, −80.26 |
| vt_lock_v, kvco_lock_mhz_v | 0.716, 75.2 | 0.738, 94.6 | 0.824, 65.9 |
| power_mw (row ≤ 40 at typical) | 28.28 | 23.40 | 34.92 |
| settle_us, overshoot_pct (model) | 0.832, 17.22 (0.897, 18.32) | 0.844, 18.18 (0.984, 18.56) | 0.805, 22.04 (0.789, 21.98) |
| settle_err_pct, overshoot_err_pct (rows ≤ 20) | 7.89, 6.41 | 16.62, 2.13 | 1.98, 0.26 |
| pump_gain_ua (within 150 ps), pump_offset_fc | 290.0 (336.1), −20.24 | 251.1 (285.0), −21.95 | 324.9 (359.2), −18.26 |
| charge_vco_pc (into the tuning input over the run) | 0.033 | 0.047 | 0.035 |
| closed loop: points, ms a point | 271,338, 17.56 | 292,289, 16.76 | 245,080, 17.94 |
| whole bench, wall | 5527 s | 5411 s | 4903 s |

Every loop row is met at every corner in this run; its figures differ from
those of the development runs that turned the bypass off (`signoff sim
signoff/slorq.toml loop --corner X` on the tree of 379b50e with that change
and a 500 ns settling run, whole benches 4735 / 4891 / 4558 s) by at most
0.02 dB (spurs) and 0.02 percentage points (settle_err_pct,
overshoot_err_pct); the phase errors, lock and power figures are the same
to the printed digit. What is left of the
static phase error is the drawn pump's charge offset: about −20 fC a cycle
from the switch drives' wiring (docs/failures/layout-drive-wiring-
charge.md), 20 fC over the pump's 290 µA of gain is about 70 ps at
typical; the stretch row (40 ps) is not met. The formula's spur and the
tank's spectrum agree within 3.6 dB at every corner. The sign-off run
before it, on 379b50e, ran the loop deck with the device bypass on:

The sign-off run, `.ci/run` on a clean clone of commit 379b50e (the
characteriser on the bias block's currents, code 15 in every band, the
drawn pump); extracted layout (pump), schematic (other blocks):

| figure | typical | slow | fast |
|---|---|---|---|
| preset | band 6, code 15, vt0 0.692 V (0.724 V after 6 first runs) | band 2, code 15, vt0 0.726 V (0.745 V after 2) | band 11, code 15, vt0 0.786 V (0.862 V after 5) |
| step direction, tstop_us (from the step) | reference leads, 1.346 | reference leads, 1.451 | reference leads, 1.216 |
| locked | 1 | 1 | 1 |
| fosc_err_ppm, pe_pp_ps | 0.10, 0.61 | 50.1, 14.99 | 0.50, 0.69 |
| phase_error_ps (row ≤ 100) | 169.59 (missed) | 105.55 (missed) | 124.12 (missed) |
| spur_dbc, spur_fft_dbc, spur_phase_dbc (rows ≤ −40) | −65.29, −64.05, −64.34 | −82.36, −79.29, −84.49 | −64.84, −65.47, −65.24 |
| vt_lock_v, kvco_lock_mhz_v | 0.735, 77.3 | 0.740, 94.7 | 0.843, 67.9 |
| power_mw (row ≤ 40 at typical) | 28.44 | 23.47 | 34.87 |
| settle_us, overshoot_pct (model) | 0.397, 20.63 (0.897, 18.32) | 0.718, 15.51 (0.984, 18.56) | 0.646, 17.63 (0.789, 21.98) |
| settle_err_pct, overshoot_err_pct (rows ≤ 20) | 125.8, 11.21 (met) | 36.95, 19.66 (met) | 22.16, 24.69 |
| pump_gain_ua (within 150 ps), pump_offset_fc | 278.7 (297.9), −9.69 | 262.0 (261.3), −21.37 | 326.7 (388.2), −13.19 |
| charge_vco_pc (into the tuning input over the run) | 5.65 | 1.72 | 4.24 |
| closed loop: points, ms a point | 271,188, 14.61 | 292,287, 14.42 | 244,931, 15.23 |
| whole bench, wall | 5005 s | 4711 s | 4679 s |

The same tree in development runs (`signoff sim signoff/slorq.toml loop
--corner X` on the working tree that became 379b50e, the three corners at
once with other runs beside them; extracted layout (pump), schematic (other
blocks)) gave the figures below. The two runs differ most at slow and fast
(phase error 100.5 against 105.6 ps at slow, overshoot 19.5 against 17.6 %
at fast): Magic writes the extraction's capacitors in another order each
time, and the first runs took other paths to their lock voltage.



| figure | typical | slow | fast |
|---|---|---|---|
| preset | band 6, code 15, vt0 0.692 V (0.720 V after 6 first runs, the least error −60 ppm) | band 2, code 15, vt0 0.726 V (0.744 V after 2) | band 11, code 15, vt0 0.786 V (0.866 V after 3) |
| step direction | reference leads | reference leads | reference leads |
| tstop_us (from the step) | 1.333 | 1.437 | 1.203 |
| locked | 1 | 1 | 1 |
| fosc_err_ppm, pe_pp_ps | 0.13, 0.71 | 23.5, 5.72 | 0.19, 0.46 |
| phase_error_ps (row ≤ 100) | 169.55 (missed) | 100.50 (missed) | 134.03 (missed) |
| spur_dbc, spur_fft_dbc, spur_phase_dbc | −65.20, −64.74, −64.97 | −83.69, −69.15, −77.97 | −63.77, −63.21, −63.22 |
| vt_lock_v, kvco_lock_mhz_v | 0.735, 77.3 | 0.743, 94.8 | 0.843, 67.9 |
| power_mw | 28.44 | 23.47 | 34.85 |
| settle_us, overshoot_pct (model) | 0.393, 19.90 (0.897, 18.32) | 0.626, 14.10 (0.984, 18.56) | 0.781, 19.50 (0.789, 21.98) |
| settle_err_pct, overshoot_err_pct (rows ≤ 20) | 128.5, 7.95 (met) | 57.2, 31.7 | 1.07 (met), 12.7 (met) |
| pump_gain_ua (within 150 ps), pump_offset_fc | 278.3 (312.0), −9.74 | 259.2 (255.4), −21.07 | 329.2 (386.1), −13.54 |
| charge_vco_pc (into the tuning input over the run) | 5.60 | 1.69 | 4.35 |
| charge_balance_pct | 0.024 | 0.092 | 0.023 |
| closed loop: points, ms a point, analysis | 271,188, 15.25, 4135 s | 292,187, 14.61, 4270 s | 244,931, 16.08, 3938 s |
| whole bench, wall | 4854 s | 4640 s | 4402 s |

With the bypass on, the loop locked at every corner but the static phase
error missed its row at every corner: the oscillator's tuning input took
about 4.2 / 1.2 / 3.6 µA (charge_vco_pc over the run), which the pump
supplied through a standing error at its moving-output gain, on top of the
pump's offset. That current is not the circuit's: the loop's own first-run
deck at typical (pump off, 60 ns, 5 ps) gives 2.8 to 3.9 µA into the tuning
input with the bypass on and −0.1 µA with it off, as the DC analysis of
the varactors says (no gate current in the kit's models). The same bypass
made the first runs droop (six, two and five runs against two) and the
transistors' step response settle onto the false standing error (settling
agreement 126 / 37 / 22 %). On the earlier state (ideal bias currents, the
earlier table, band 7 at about 1.1 V, code 13) the drawn pump gave 53.7 ps
at typical (bypass on; locked, spur −77.9 dBc, overshoot 31.5 % against the
model's 17.3 %), and at slow that state's phase step, with the feedback
leading from 0.741 V, took vtune out of the range at 81.5 ns
(docs/failures/loop-static-phase-error-tuning-draw.md).

The schematic pump's loop on the earlier state (ideal bias currents,
the earlier table, the feedback leading), for comparison: the previous
round's bench at typical and slow (`signoff sim` on that round's working
tree, the blocks of commit 1e2927b; schematic; fast gave no figure):

| figure | typical | slow |
|---|---|---|
| preset | band 7, code 13, vt0 1.080 V (1.125 V after 3 first runs) | band 2, code 12, vt0 0.846 V (0.744 V after 3 first runs) |
| locked, phase_error_ps | 1, 21.77 | 1, 39.24 |
| spur_dbc, spur_fft_dbc | −77.63, −65.23 | −75.99, −74.92 |
| settle_err_pct, overshoot_err_pct | 7.23, 43.21 | 27.83, 70.86 |
| power_mw | 27.84 | 23.10 |

Sign-off run on a clean clone of commit 943f8ab (`.ci/run`); schematic
(fast gave no figure, see below):

| figure | typical | slow | definition |
|---|---|---|---|
| preset | band 7, code 13 (326 µA), vt0 1.080 V (1.125 V after the first runs) | band 2, code 12 (300 µA), vt0 0.846 V (0.744 V after the first runs) | from the characteriser and the logic on the model |
| tstop_us | 2.114 | 2.361 | the model's settling twice over + 32 cycles, from the step |
| locked | 1 | 1 | final 32 cycles within 100 ppm of 32 × fref and 20 ps peak to peak |
| fosc_err_ppm, pe_pp_ps | 11.8, 4.07 | 65.1, 14.7 | over those cycles |
| phase_error_ps | 17.02 | 42.46 | static phase error, before any trim (row ≤ 100; stretch ≤ 40) |
| spur_dbc | −78.94 | −76.00 | the specification's formula, worst of n = 1..3 (n = 1 at both) |
| spur_fft_dbc | −73.09 | −78.99 | largest sideband in the tank's voltage spectrum |
| spur_phase_dbc | −82.15 | −82.75 | the sideband of the tank's phase alone (zero crossings), held to no row |
| kvco_lock_mhz_v, vt_lock_v | 83.6, 1.130 | 94.7, 0.740 | KVCO at the locked vtune |
| \|Zf\| at 1, 2, 3 × fref (Ω) | 310.7, 83.6, 37.7 | 212.4, 55.5, 24.9 | with the oscillator's tuning input as load |
| power_mw | 27.87 | 23.11 | every block, the bias and the four phase buffers into 150 fF (row ≤ 40, at typical) |
| settle_us, overshoot_pct | 1.024, 29.96 | 0.797, 58.28 | the transistors' step response (meas.step) |
| model settle_us, overshoot_pct | 0.922, 17.34 | 1.046, 17.24 | the loop model at the same point |
| settle_err_pct | 9.92 (met) | 31.23 | \|model − transistors\| / transistors (≤ 20) |
| overshoot_err_pct | 42.11 | 70.42 | the same for the overshoot (≤ 20) |
| pump_gain_ua | 239.7 (249.8 within 150 ps) | 192.2 (207.3) | pump charge per cycle against phase error: 0.74 and 0.64 of the code's current |
| charge_balance_pct | 0.045 | 0.025 | the pump probe against the filter's and the oscillator's charge |

At fast the loop gave no figure in that run and in the earlier state's:
the characteriser then biased the blocks from ideal sources and the loop
from the bias block (121 µA to the oscillator at fast), so the loop deck's
oscillator ran 28 MHz below the characterised table at the preset (band 13,
1.28 V) (docs/failures/char-bias-currents-at-corners.md). With the
characteriser on the bias block's currents the preset sits within 0.1 to
0.3 % of the loop deck's own lock voltage, and the first runs' scatter of
a few hundred ppm is met by starting from the run of least error.

Since that run the bench places the reference from a probe of the
closed-loop deck itself (pump on, the whole run's stop time, ended 2 ns
after its first feedback edge): the dividers' start is a race over a tank
cycle that the pump's enable turns, and at typical, 128 MHz, the closed
loop's first edge came 0.733 ns before the pump-off first run's
(docs/failures/loop-divider-start-differs.md).

With the earlier state (schematic pump, the feedback leading, table
above) the transistors overshot 30 % (typical) and 58 % (slow) against the
model's 17 % (docs/failures/loop-overshoot-against-model.md): the pump's
charge per unit phase error on the step's long pulses is 0.74 and 0.64 of
the code's current,
and the varactors seemed to draw about 1.4 µA from vtune, which the pump
supplied through a standing phase error (a figure of the device bypass, as
found later: see above). A development run at pump code 8 (band 7,
2.61 µs, same commit, preset by hand) locked with 39.9 % overshoot, a
settling time of 1.412 µs, 15.1 ps of phase error and 27.36 mW.

**Reference spurs: which line is which** (docs/spur.md). The bench reads
the reference's sidebands three ways over the final 32 reference periods:
the tank's differential voltage spectrum (spur_fft_dbc), the tank's phase
alone from its zero crossings (spur_phase_dbc), and the specification's
formula, the pump current's harmonics through |Zf| into KVCO
(spur_dbc). In the whole run of 24430cb (ideal supply, a pulse
source for the reference) the largest line at every corner was at 2 fref,
in the voltage spectrum (spur_fft_k2_dbc −81.86 / −81.49 / −82.67 dBc at
typical / slow / fast) and in the phase alike (−82.4 / −82.4 / −83.8 dBc),
35 / 18 / 23 dB above the formula's n = 2 term; vtune's ripple at 2 fref
accounts for −107.7 / −101.6 / −103.5 dBc only. At fref and 3 fref the
three readings agreed within 2.6 dB at typical and slow and within 1.5 dB
at fast, fref (at fast, 3 fref, the phase read 6.1 dB under the formula).

The 2 fref line was the simulator's (docs/failures/loop-spur-breakpoint-steps.md):
ngspice sets a breakpoint at each of a pulse source's four corners a
period and cuts its step there (2.5, 0.5, 1, 2 and 4 ps, then the bench's 5
ps again); with trap the phase a simulated tank gains in a step falls
short by about the cube of the step, so the short steps advanced the
tank's phase by about 0.43 mrad at each edge of the reference: a sawtooth
with a 4 ns period, whose first harmonic, at 2 fref, is −82.5 dBc, the
line read. Two targeted development runs of the oscillator with its coil,
first divider and bias block (typical, ideal supply, no loop): a pulse
source like the reference's driving nothing but a 1 kΩ resistor put
−82.1 dBc on the tank's phase at 2 × 125 MHz; a smooth source in its
place (tanh of a sine, 125 ps edges, no breakpoint) −146.8 dBc. The
earlier account on this page of that line as amplitude modulation (the
dividers' and the PFD's switching through shared bias lines and the tail)
does not hold for those runs: their voltage and phase spectra agree at
2 fref, so the line was phase, and that phase was the step cuts'. (The
older runs that account rested on, the circuits of e91b16d, have no record
on this machine and were not read again.) benches/loop.sp's steady
reference is now the smooth source (100 ps from 10 to 90 %, its edges'
midpoints where the pulse source put them); the first edge keeps its
breakpoints, once, at the step.

With the smooth reference and the board-and-package supply (the supply
section), a development run at typical (`signoff sim signoff/slorq.toml
loop --corner typical` on the working tree, 2026-12-21, the oscillator's
netlist that of the tree then, whose junction areas differ from
24430cb's; band 7, pump code 12, locked at vtune 0.860 V; extracted layout
(pump), schematic (other blocks)) gave, with meas.spur's phase mode k by k
on its record (dBc):

| k | spur_fft | phase | formula |
|---|---|---|---|
| 1 | −82.37 | −83.95 | −87.20 |
| 2 | −83.01 | −90.35 | −103.22 |
| 3 | −83.98 | −94.43 | −114.71 |

and locked, phase_error_ps 12.28, settle_us 0.871, overshoot_pct 17.9,
power_mw 28.92 (benches/loop.sp's header). The 2 fref sawtooth is gone:
the phase spectrum falls from k = 1 on. What is left comes from the supply
and the pump (docs/spur.md, the record's ripple taken through the tone
runs' transfers, each an estimate of a magnitude): at fref the pump's line
(formula −87.2 dBc, vtune's ripple −85.6 dBc) and VDD's path (−84.7 dBc)
are of one size; at 2 and 3 fref only VDD's path, through the bias block's
mirrors into the oscillator's bias, is of the line's size, and the
formula's terms lie 13 and 20 dB under the lines read. In the voltage
spectrum the 2 and 3 fref lines stand 7.3 and 10.4 dB above the phase's:
amplitude modulation, VDD's ripple moving the bias block's current into
the oscillator's tail. So with this supply an amplitude-modulation account
holds at 2 and 3 fref, through the bias lines; with 24430cb's ideal supply it did not. Measured in the tone runs and not yet in a loop
run: the bias block on the oscillator's pair lowers VDD's transfer by 36 /
24 / 16 dB at 1 / 2 / 3 fref, and 10 pF from the oscillator's bias line to
its ground by 11 to 12 dB. Slow and fast have not been run with this
supply and the smooth reference. The rows stay on the formula and the
voltage spectrum as the specification defines them.

`make loop-range` (the loop at typical with references of 122 and 128
MHz, each with the band and code that the model's band search picks
there: band 9, code 13 at 122 MHz, band 4, code 11 at 128 MHz). Run as its
two `LOOP_FREF_HZ=122e6|128e6 signoff sim signoff/slorq.toml loop --corner
typical` side by side at nice 19, 2026-12-22, on the tree of 49b2a2a beside its sign-off run (the oscillator's schematic before it was drawn, the filter before its re-derivation, div8_tspc without its release latch, KLU; not run on the design of 12a11ab); extracted
layout (pump), schematic (other blocks), the package supply:

| figure | 122 MHz | 128 MHz |
|---|---|---|
| vt0_v (lock voltage) | 0.766 | 1.011 |
| locked | 1 | 1 |
| phase_error_ps / pe_pp_ps | 10.91 / 3.30 | 26.52 / 5.12 |
| spur_dbc / spur_fft_dbc / spur_phase_dbc | −90.32 / −84.02 / −85.72 | −93.80 / −83.91 / −85.66 |
| power_mw | 37.25 | 37.43 |
| settle_us / overshoot_pct | 0.908 / 17.4 | 0.937 / 20.6 |
| settle_err_pct / overshoot_err_pct | 8.41 / 16.66 | 3.28 / 8.79 |
| gain_est_ratio | 1.123 | 0.901 |
| closed loop: points, ms a point | 298,458, 5.66 | 282,968, 5.69 |
| bench wall time | 3078 s | 2991 s |

Both lock with every figure inside the rows' limits (which the
specification sets at 125 MHz); the agreement with the model is looser at
122 MHz (overshoot_err 16.7 % against the 20 % the rows allow at 125 MHz,
settle_err 8.4 %, the loop's gain 1.12 of the model's). The same runs on
9a15b96's tree (Sparse 1.3, the PFD and divider before; 2026-12-21, 6869
and 6699 s a bench at nice 10): phase error 11.22 / 21.75 ps, spur_dbc
−90.03 / −93.06 dBc, spur_fft_dbc −83.06 / −83.26 dBc, power 36.74 / 36.90
mW, settle_err 5.70 / 3.44 %, overshoot_err 16.79 / 8.03 %. An earlier
attempt, on 943f8ab's circuits, ended without a figure on the
divider-start check (docs/failures/loop-divider-start-differs.md).

## The logic — model (Icarus on the real-number models)

SystemVerilog in `rtl/`, clocked at the reference divided by 2 (62.5 MHz
at 125 MHz), synthesisable (Yosys `synth -top pll_ctrl`: 1264 cells, 262
flops, on the logic before this round's changes, not rerun; the flow's
cell count on the present logic is in its section; Verilator
`--lint-only -Wall` clean; `make lint`). Each file's header gives its
arithmetic; the notes named below give the faults found in review and
their fixes.

- `pll_ctrl`, the top: the ÷2 clock, a reset synchroniser, two-flop
  synchronisers on lock_smp, and the outputs to the analog top. The
  band's reset value (BAND_RESET = 8, the search's first trial) is named
  here and given to `apb_regs`.
- `sequencer`: power-up in order with counted waits (bias 12 cycles,
  at least 187 ns against the bias block's 105 ns start-up at slow;
  oscillator 16 cycles, at least 250 ns; divider 2 cycles; pump 13 cycles,
  at least 203 ns against its 50 to 100 ns to bias), then band search with
  cal_hold, the phase alignment, release of cal_hold, and lock; on loss of
  lock it searches again; enable low turns every block off. An
  acquisition that ends without lock within 1024 cycles (16 µs of the
  loop closing) is counted (status acq_timeouts) and followed by a new
  search; the third in a row stops the sequencer in its failed state (8:
  everything on, vtune held) with lock_fail, so that a loop that cannot
  lock is reported rather than searched again for ever (before, it was
  searched again with no count and no flag;
  docs/failures/logic-lock-retry-silent.md). acq_timeouts is cleared by a
  lock, enable low and restart. The alignment: with vtune still held, the
  band is set one code slower than the search's result (14 when it is 15),
  so the phase between reference and feedback slips with a known sign by
  at least 0.39 % of a period a cycle; the first reference cycle whose
  error the retiming flop reports inside its window (lock_smp read by one
  flop on the reference's falling edge) returns the band and releases
  cal_hold one cycle later. After 144 cycles with no such report (only
  under a band override, whose band does not slip) the divider is re-timed
  on a reference edge and cal_hold released: a bounded error of up to half
  a period. Released at once, as before, the loop closed on up to 0.75 of a
  period and swung vtune to 1.61 V for 129 cycles at slow, 128 MHz
  (docs/failures/rn-vtune-excursion-at-release.md).
- `band_search`: a 4-step binary search of band[3:0] with vtune held at
  0.90 V by cal_hold. The feedback is counted in its own domain by a 6-bit
  Gray counter, read in the logic's domain through two flops; a step ends
  once the count is 1.25 counts clear of its threshold, else after 256
  reference cycles. It picks the largest code whose frequency at 0.9 V is at
  least 32 × fref × (1 − 5/1024), so the chosen band's frequency at 0.9 V
  lies within −0.78 % to (band step − 0.39 %) of 32 × fref: vtune in lock
  between about 0.5 and 1.3 V (the arithmetic is in the header).
  - Settling before each count: SETTLE = 10 logic cycles from a band
    change to its test's first accumulation, of which 7 pass between the
    band reaching the oscillator and the first feedback edge counted: 109
    ns at 128 MHz, 115 ns at 122 MHz, 2.4 times the oscillator bench's
    slowest settling to 0.01 % after a band change (44.8 ns at slow, the
    earlier varactor groups; 42.7 ns on the redrawn ones, schematic; on
    the drawn oscillator's extraction 49.8 ns at slow, band 7 to 8, in the
    whole run of 12a11ab: 2.2 times). The header gave
    SETTLE = 8 as "at least 125 ns"; those 8 cycles were 5 at the
    oscillator, 78.1 ns at 128 MHz and 82.0 ns at 122 MHz as the logic
    bench measured them on a copy (docs/failures/logic-band-search-settle.md).
    Cost: 2 cycles a test, about 0.16 µs a search.
  - The end bands' failure test: a search that ends on band 0 tests band 0
    against 1 (a test of its own after the search); band 15 is tested
    against 1 + 4/1024 on the count of the search's last trial, which is
    band 15 itself, by a second accumulator beside the first. Each end test
    fails for certain once the reference lies 0.39 % or more beyond the end
    band's frequency at the hold voltage and passes for certain when the
    reference needs nothing beyond it (between the two, either). On the oscillator's schematic before it was drawn, the end bands
    reached +0.96 / +1.01 / +0.92 % (band 0, up to 1.4 V) and −0.73 /
    −0.63 / −0.80 % (band 15, down to 0.4 V) beyond their hold
    frequencies at typical / slow / fast (the model bench's tuning tables
    of then), so a reference beyond either end failed with 0.53 % (band
    0) and 0.24 % (band 15) to spare at the narrowest corner; those
    margins were not worked out again on the drawn oscillator, whose
    references for the end-band cases (below) were re-derived from its
    typical parameters by the same rules. The earlier margin (8/1024 for
    both ends, a test after the search) failed for certain only 1.17 %
    beyond, inside what the bands reach: the model calibrated and locked
    at 134.0 MHz, beyond band 0's 133.88 MHz at 1.4 V at typical, with vtune at 1.45 V
    (docs/failures/logic-end-band-test.md). A band-15 test of its own after
    the search, with the tighter threshold, took the fast corner's lock at
    122 MHz (band 15) to 9.67 µs on the model; on the search's last count
    it is 6.70 µs (tb/tb_lock_time.sv; model). A fail reports cal_fail
    with the direction of the miss.
- `lock_detect`: lock after lock_n successive in-window samples, loss of
  lock after lock_m outside it (registers, reset 32 and 4). lock_n has 6
  bits (0 to 63): at its earlier 8 bits, lock_n = 255 gave 11.25 µs from
  enable to lock, over the 10 µs row; 63 adds 31 samples (0.51 µs at 122
  MHz) to the default's time, and the bring-up code refuses more
  (docs/failures/logic-lock-n-over-lock-time.md).
- `apb_regs`: the APB3 slave and the pump-current table, 16 entries of 4
  bits indexed by band code; icp = table[band] unless overridden,
  registered, and reset to the table's reset entry of band 8 (before, to
  entry 0, code 10, while the band reset to 8, whose entry is 12: one
  cycle with the wrong code; docs/failures/logic-icp-reset-entry.md).

The register map has one source, `regmap/slorq_regs.toml`; `make regmap`
(`regmap/gen_regs.py`) writes the SystemVerilog (`rtl/slorq_regs*.sv`),
the C header (`fw/pll_regs.h`) and the table, **[docs/regmap.md](docs/regmap.md)**
(all generated and saying so). SystemRDL with PeakRDL was tried first, on
the map alone: Icarus 13 rejected its SystemVerilog, so the map is a
one-file TOML (docs/failures/regmap-peakrdl-icarus.md). Summary, map
version 2: 0x00 ctrl (enable, restart, clear_lol, band and pump-code
overrides), 0x04 status (state, band, locked, cal_done, cal_fail, cal_dir,
lock_fail at bit 20, acq_timeouts at bits 22:21, lol_count), 0x08 lock_cfg
(lock_n in bits 5:0, lock_m in 15:8), 0x0C id (0x510A0002), 0x10 and 0x14
the pump-current table (bands 0 to 7 and 8 to 15, 4 bits each).

The pump-current table's reset values are generated by the model
(`model/pump_table.py` from `model/params_typical.json`, the typical
characterisation, `make params`): for each band the code that centres the
model's closed-loop bandwidth on 2.45 MHz over the band's whole sweep, with
its least loop gain also taken at 0.6202 and its greatest at 1.3229 of
typical's (the corners' factors), the pump's current being its gain on a
moving output. The table was regenerated on the drawn oscillator's extraction (`make
params` on the typical characterisation; regmap/pump_table.json,
docs/regmap.md) and holds codes 9 to 14; the whole run of 12a11ab's model
bench judged it at every corner (bandwidth 1.621 to 3.154 MHz, margin
55.05° at least; the loop model's section):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 9 | 9 | 9 | 10 | 10 | 10 | 11 | 11 | 11 | 12 | 12 | 12 | 13 | 13 | 14 | 14 |

The table before it, on the oscillator's schematic (the redrawn
varactors), held codes 10 to 15: 10, 11, 11, 11, 11, 12, 12, 12, 13, 13,
13, 14, 14, 14, 15, 15.

The table of a170df8's tree (the loop model's section) held codes 10 to 14:
10, 11, 11, 11, 11, 12, 12, 12, 12, 13, 13, 13, 13, 14, 14, 14.

**The logic bench** (`signoff sim signoff/slorq.toml logic`, the logic on
the real-number models with the typical include; the bench has no corners;
model) runs 21 cases (10 before this round): lock at 122, 125 and 128 MHz
(lock_125 with a non-uniform pump table: the reset codes on even bands,
each odd band moved 1 or 2 codes off both its neighbours, so that every
two neighbours differ, which the bench checks; the first form, the reset
codes plus 1 on odd bands, gave equal neighbours once the table was
regenerated, and that check failed),
locks in the end bands (lock_b0 at 134.26 MHz, lock_b15 at 114.2 MHz),
references out of every band's reach (110 and 140 MHz) and just outside
each end (135.9, 136.1 and 112.9 MHz), and 135.1 MHz, inside band 0's
reach but beyond its end test; loss of lock and relock (125 to 127 MHz);
register access (16 different table codes, icp checked under the band
override for each band, lock_n's 6 bits); reset mid-operation (icp read 1
ns into the reset); the band override; the alignment's time-out; the lock
detector's thresholds counted sample by sample at two settings
(lock_count); lock_n at 63; one acquisition timed out and then a lock
(retry_lock); a loop the logic cannot see locked (lock_fail); and the sum
of every count window (each test's window drives the model's count_window,
checked for its length, WIN exactly when no early decision, and for at
least 90 ns of settling; every alignment checked on its slipped band).
The cases were added after a review planted 9 single slips in a copy of
`rtl/` and the benches caught 3 by their figures
(docs/failures/logic-bench-missed-slips.md, which has every slip, the
case that now fails it and the count of failures). Figures from the
notes' development runs (the typical include; model): lock_n63 locks in
8.65 µs; lock_fail ends in state 8 with lock_fail 67.4 µs after enable,
acq_timeouts read 1, 2, then 3; the shortest band-change-to-count time
the bench saw, count_settle_min_ns, 100.0 ns (its 140 MHz case: 7 cycles
of 14.3 ns). The lock-time bench (tb/tb_lock_time.sv, with the end test
on the search's last count; the typical include the tree's, the slow and
fast includes those of the whole run of then; development runs before the oscillator was drawn; model): 8.08 / 7.09 / 6.53 µs at
typical, 6.24 / 6.83 / 6.00 µs at slow, at 122 / 125 / 128 MHz, and 6.70
µs at fast, 122 MHz.

The whole run of 12a11ab (bench logic, the typical include that its own
model bench wrote from the drawn oscillator's and pump's extractions;
model): 21 cases, 0 failures, 0 model errors and 5 model warnings. Lock
at 122 / 125 / 128 MHz in 7.622 / 6.735 / 6.124 µs on bands 8 / 6 / 4
(vtune in lock 0.724 / 0.899 / 0.940 V, the loop closed on −0.016 /
+0.025 / +0.136 ns); lock_b0 (134.26 MHz) on band 0 in 6.196 µs, lock_b15
(114.2 MHz) on band 15 in 5.708 µs; every out-of-reach and beyond-the-end
reference (110, 112.9, 135.1, 135.9, 136.1 and 140 MHz) in cal_fail; the
relock from 125 to 127 MHz in 4.819 µs on band 5; the band override's
lock in 3.824 µs; the alignment's time-out closed on 3.780 ns and locked
in 3.184 µs; lock_n at 63 in 7.868 µs; lock_fail after 66.48 µs with
acq_timeouts 3; the shortest band-change-to-count time 100.0 ns, 16
alignments' slips checked. The reset test: 0 unknown bits of 50.

Four of the slips are signoff fault rows in signoff/slorq.toml (patches
under tests/faults/, each row to fail spec:logic_bench), beside the
earlier logic_band_search_direction:

| fault row | what it plants | the case that fails it |
|---|---|---|
| logic_lock_detect_early | lock after lock_n − 1 in-window samples | lock_count: lock at 4 of 5 and 62 of 63 samples |
| logic_band15_end_test_sign | band 15's end test at 1 − 4/1024 | lock_b15 (114.2 MHz) ends in cal_fail |
| logic_pump_table_neighbour | the pump code from the table entry of band ^ 1 | regs (icp under the band override, 16 codes) and lock_125's non-uniform table |
| logic_band_search_window_short | a test without an early decision ends one cycle short | count_window: 127 cycles counted, not 128 |

The other slips (loss after lock_m + 1, the alignment's slip to the faster
neighbour, the table index with its least bit dropped, icp reset to entry
0, SETTLE back to 8, band 0's end margin back to 8, no give-up after 3
acquisitions) fail the logic bench too in the note's runs on throw-away
copies and are not committed. Under signoff's fault check in the whole
run of 12a11ab each of the five logic fault rows failed logic_bench (the
bench's failures: logic_lock_detect_early 6, logic_band15_end_test_sign 6,
logic_pump_table_neighbour 21, logic_band_search_window_short 17,
logic_band_search_direction 105), so each fault was caught.

Band search on the model, the earlier logic (bench `logic`, the whole run
of 32c2210, 10 cases, failures 0; with the committed typical parameters of
then; model; kept as the record):

| reference | band | vtune in lock | loop closed on | enable to lock |
|---|---|---|---|---|
| 122 MHz | 9 | 0.866 V | −0.050 ns | 8.00 µs |
| 125 MHz | 7 | 1.229 V | 0.470 ns | 7.23 µs |
| 128 MHz | 4 | 1.055 V | 0.229 ns | 6.48 µs |

In that run a reference step from 125 to 127 MHz lost lock, searched once
and relocked in 5.64 µs on band 5; a band override locked in 1.84 µs with
no search (the alignment's slip is not applied under the override); the
re-timing path, forced under an override, closed on 4.19 ns and locked in
3.47 µs with a model warning of a vtune excursion; 110 and 140 MHz ended
in cal_fail with the right direction. The reset test (bench `reset`): 0
unknown bits of 50 output bits after reset (the same run). With the
alignment, the lock-time bench's nine runs (122, 125 and 128 MHz at
typical, slow and fast; `tb/lock_time.py` with each corner's parameters
from a model bench run on the tree with the new sequencer; model) closed
the loop on −0.30 to +0.85 ns of error, vtune stayed within 0.76 to 1.37
V after the release, and the models warned of no excursion (before: six
excursions, one of them the error that stopped the model bench at slow).

## Real-number models — model

`rtl/model/`: one model a block (oscillator with its bank and tuning table,
dividers, PFD, pump, filter, retiming flop, bias), wired by
`pll_analog_model` as `analog/pll_analog.spice` wires the blocks. The
oscillator's phase is integrated between events and its edges fall on the
exact crossing; the filter is solved in closed form between current steps;
the pump uses each code's measured UP and DN currents; assertions cover
vtune outside 0.4 to 1.4 V with the loop closed, a band change during a
count, the reference outside 122 to 128 MHz, a zero pump code with the pump
on, cal_hold released before the pump is biased, and unknown controls.
Their parameters come from the characteriser at each corner
(`model/rn_params.py` writes `slorq_params.svh`; the typical one,
`rtl/model/params_typical.svh`, is committed and generated). Known-answer benches in Icarus 13 and Verilator 5.046 (`make rn-test`):
180 checks, 0 failures in an earlier run (the whole run of 12a11ab did
not reach them: "Run times and what was not run"). A phase step of 0.1 UI on the model (band 7, code 8, placeholder
typical parameters before the characteriser's, `make rn-step`; model):
settling 1.080 µs and 20.9 % overshoot, against 1.072 µs and 20.3 % for the
linear model.

## Bring-up code — model (Verilator on the real-number models), bench bringup

`fw/pll_bringup.c` with `fw/pll_bringup.h` (C99, built with g++ in the
harness for the default target) brings the PLL up through APB register
accesses alone (a `pll_bus_t` of read32/write32 functions), using only
`fw/pll_regs.h`, generated from the register map's single source. Every
wait is a bounded count of status reads. Its sequence:

1. Read `id` (0x0C): magic 0x510A, version 2 (PLL_ERR_ID otherwise).
2. Read `ctrl` (0x00); if enable is set, write 0 and poll `status` (0x04)
   until its state is 0 (at most 8 reads).
3. The pump table: read 0x10 and 0x14 and compare them with the reset
   values, or write both words and read them back.
4. Write `lock_cfg` (0x08, default 0x00000420: lock_n 32, lock_m 4) and
   read it back; a lock_n above 63 is refused (PLL_ERR_CFG).
5. Write `ctrl` = 0x00080001 (enable, no overrides).
6. Poll `status`, at most 3072 reads by default (at least 96 µs at 128
   MHz, beyond the logic's own give-up after 3 acquisitions): locked in
   state 7 ends it; cal_fail (bit 18) returns PLL_ERR_CAL_FAIL with the
   band reached (bits 11:8) and the direction of the miss (bit 19);
   lock_fail (bit 20) returns PLL_ERR_LOCK_FAIL with the band and
   acq_timeouts (bits 22:21), and no restart (the logic has already
   searched three times); at the bound, write restart (0x00080003) and poll
   once more, then PLL_ERR_LOCK_TIMEOUT.
7. Read `ctrl` and the band's table word: the pump code applied.
8. Monitor: on a loss of lock (lol_count not 0, or not locked), poll for
   the relock (bounded), write clear_lol (0x00080005), then read `status`
   until lol_count is 0, at most 4 reads; a count that does not read 0
   returns PLL_ERR_CLEAR_LOL with the count (before, the call returned
   PLL_RELOCKED all the same: docs/failures/bringup-clear-lol-silent.md).

The harness (`fw/test/`, a Verilator top and a C++ bus-functional APB
master) closes the code around `pll_ctrl` and the real-number models with
the typical include; `tb/run_bringup.py` builds and runs it. Bench
`bringup` runs 13 cases (7 before this round): lock at 125 MHz (the
table's reset values checked), 122 MHz (a programmed non-uniform table,
each even band's entry moved 1 or 2 codes off its reset value and off both
neighbours') and 128 MHz; locks in the end bands (lock_b0 at 134.26 MHz;
lock_b15 at 114.2 MHz with a non-uniform table, each odd band moved the
same way); 138 and 135.9 MHz (above band 0's reach: "reference
high", band 0) and 110 and 112.9 MHz ("reference low", band 15); loss of
lock at 125 to 127 MHz and relock; a poll bound shorter than a
calibration (one restart, the time-out reported); lock_fail (the logic's
lock_smp input held outside the window: PLL_ERR_LOCK_FAIL after 74.2 µs
with acq_timeouts 3 and no restart, in the note's development run, typical
include; model); clear_lol_stuck (the harness's bus drops the clear_lol
bit: PLL_ERR_CLEAR_LOL with lol_count 1, then, the bus mended,
PLL_RELOCKED with lol_count 0). Each lock checks what the code reports
against the status register and the logic's outputs, then the oscillator
within 100 ppm of 32 fref 2 µs later. Notes: docs/failures/bringup-*.md.

The whole run of 12a11ab (bench bringup, the typical include of its own
model bench; model): 13 cases, 0 failures. At 125 / 122 / 128 MHz band 6
/ 8 / 4, pump code 11 / 10 / 10, lock in 6.640 / 7.361 / 6.172 µs;
lock_b0 band 0, code 9, 6.197 µs; lock_b15 band 15, code 15 (the
non-uniform table's), 5.709 µs; 138 and 135.9 MHz "reference high" on
band 0, 110 and 112.9 MHz "reference low" on band 15; the relock from 125
to 127 MHz on band 5 in 5.173 µs; lock_fail reported after 71.91 µs with
acq_timeouts 3; 176.4 µs of simulated time.

The earlier code and logic (bench `bringup`, the whole run of 32c2210, 7
cases, 0 failures; model; kept as the record):

| case | result |
|---|---|
| lock at 125 MHz, the table's reset values checked | band 7, code 12, lock 7.28 µs |
| lock at 122 MHz, a programmed table (each entry one code low) | band 9, code 12, lock 8.10 µs |
| lock at 128 MHz | band 4, code 11, lock 6.55 µs |
| 138 MHz (above every band) | cal_fail, direction "reference high", band 0 |
| 110 MHz (below every band) | cal_fail, direction "reference low", band 15 |
| loss of lock, 125 to 127 MHz, and relock | loss seen, one new search, relock on band 5 after 5.99 µs, count cleared |
| a poll bound shorter than a calibration | one restart, the time-out reported, then the lock |

A typical lock at 125 MHz took 198 status reads in an earlier table's run
(not counted again since).

## The logic through OpenROAD — bench flow

`flow/run_flow.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`,
platform sky130hd) on the logic in `rtl/` (not the models) with
`flow/config.mk` and `flow/constraint.sdc`: the logic clock a ÷2 generated
clock of the 128 MHz reference (15.625 ns), a 5 % derate early and late on
cells and nets, inputs and outputs against that clock, the synchronisers'
first stages as false paths (the Gray count with a bounded delay),
`CORNERS = slow fast` (ss_100C_1v60 and ff_n40C_1v95, each beyond the
specification's slow and fast), setup margin 0.2 ns, hold margin 0.1 ns,
through detailed route. `flow/flow_bench.py` runs it and times the routed
netlist with its parasitics in OpenSTA once a corner, that corner's
Liberty alone loaded. The timing run ends with OpenSTA's check_setup, and
the bench now judges its findings: each must be one it lists with its
reason (rst_n without an input delay, the asynchronous reset whose paths
are false; pclk without an output delay and unconstrained, the clock
output itself); any other finding at either corner, or a section that
cannot be read, fails the bench. Before, the findings went to the log
unread, so a new unconstrained endpoint would have left every figure as it
was (docs/failures/flow-check-setup-unjudged.md; tests/test_flow_bench.py
on typed-in sections).

The whole run of 12a11ab (bench flow, on the logic with the pump table
regenerated on the drawn oscillator, PLACE_DENSITY 0.38; the flow bench
took 292 s):

| figure | value |
|---|---|
| period_ns, derate_pct | 15.625, 5 |
| setup_slack_slow_ns, hold_slack_slow_ns | 1.0265, 0.3026 |
| setup_slack_fast_ns, hold_slack_fast_ns | 3.4061, 0.1099 |
| route_violations | 0 |
| cell_count (no tap cells), area_um2, utilisation_pct | 1709, 20,496, 26.50 |

Run of `signoff sim signoff/slorq.toml flow` on the tree of 2026-12-21
(the logic with the pump table of then, PLACE_DENSITY 0.38): 1.1612 /
0.2942 / 3.3857 / 0.1062 ns, 0 violations, 1708 cells (20,592 µm²,
26.58 %); the whole sign-off run of 9a15b96 gave no flow figure (DRT-0218
at PLACE_DENSITY 0.40: docs/failures/flow-antenna-diode-pin-access.md).

A development run on the logic before the pump table was regenerated (at
0.40) gave 1.0554 / 0.2859 / 3.4062 / 0.102 ns and 1733 cells (20,546 µm²,
26.57 %).

The whole run of 32c2210, on the logic before this round's changes, gave
0.945 / 0.220 / 3.415 / 0.080 ns and 1471 cells (17,757 µm², 26.3 %); the
run before it, on the earlier table, 1.029 / 0.259 / 3.423 / 0.101 ns and
1487 cells. Without the derate the slow slacks rose from 0.999 / 0.290 to
1.683 / 0.437 ns in a run of the flow on an earlier logic, so the derate
is applied. pclk has no output delay and is the one unconstrained
endpoint. Notes: docs/failures/flow-runtime.md,
docs/failures/flow-check-setup-unjudged.md.

## Noise budget — estimate, bench noise (slow)

`model/noise.py` (bench `noise`, `python3 model/characterise.py noise`, at
the slow corner that the row names): device noise from `.noise` at the
cycle's bias points, the oscillator's sensitivity from an
impulse-sensitivity run (34 alternating-sign 10 fC kicks across the cycle
in one transient, band 2 at its lock voltage), combined through the loop
model's transfer functions at slow and integrated from 10 kHz to 40 MHz at
each 2.0 GHz phase. ngspice's devices are silent in transient: every
figure here is an estimate from simulated sensitivities and device noise,
not a measurement.

**The budget now (the whole run of c68be00, `.ci/run` on a clean clone,
2026-12-22; bench noise of signoff/ssc.toml at slow, 2083 s beside the
whole run's other benches; estimate, from the device noise and
sensitivities of the pump's and the oscillator's extractions and the other
blocks' schematics, the phase-switching stage's among them).** Each divider
and buffer stage now has its own term from its own simulation at its own
edges (benches/noise_div.sp: the chain's transient at the corner, both
inputs of each pair driven; benches/noise_stage.sp: each stage's gain and
noise at the point where its input launches its edge; the bias block's
currents at the corner), the feedback stages shaped by the loop, the
output phase buffer not; the earlier term (1.056 ps) took the buffer's
slope from one input alone and stood one stage in for all five
(docs/failures/noise-div-stage-estimate.md). Integer mode, N = 32:
noise.rj_ps **0.481 ps rms (estimate)** (row random_jitter ≤ 1.5 ps rms:
met); pump 0.216, bias block 0.362, loop filter 0.062, oscillator 0.185,
reference (assumed) 0.061, dividers and buffers 0.107 ps (the quadrature
divider 0.0074, the output phase buffer 0.0851, the second divider 0.0216,
the feedback buffer 0.0362, the TSPC stages 0.0221 / 0.0255 / 0.0212, the
phase-switching stage 0.0291 ps). Fractional mode, N = 31.84:
noise.rj_frac_ps **0.657 ps rms (estimate)** (row frac_jitter ≤ 1.5 ps rms:
met), the modulator's quantisation noise 0.449 ps of it (MASH 1-1-1, steps
of half an oscillator cycle, through the loop's transfer of the divider's
phase), the other sources within 0.5 % of their integer-mode terms.
Development runs of the same budget at typical and fast (`signoff sim
signoff/slorq.toml noise --corner X` on a copy of the configuration with
the stage among its cells, 2026-12-22, on the tree before c68be00 with
an earlier cut of the phase-switching stage, whose own term was 0.022 /
0.016 ps; estimate): rj_ps 0.475 / 0.528 ps, rj_frac_ps 0.745 / 0.862 ps, the
modulator's term 0.574 / 0.682 ps (the wider loop at typical and fast
passes more of it). The paragraphs and table below are of the budget
before these stage terms.

The whole run of 12a11ab (`.ci/run` on a clean clone, 2026-12-22; bench
noise at slow, 1161 s at nice 10 beside the run's other benches;
estimate, from the device noise and sensitivities of the pump's and the
drawn oscillator's extractions and the other blocks' schematics):
noise.rj_ps **1.151 ps rms (estimate)**, the row random_jitter (≤ 1.5 ps
rms) met. Its terms, each at each 2.0 GHz phase, 10 kHz to 40 MHz
(estimate): pump 0.233 ps, bias block 0.341 ps, loop filter 0.062 ps,
oscillator 0.175 ps, reference (assumed, not simulated) 0.061 ps,
dividers and buffers 1.056 ps: the dividers' and buffers' term is most of
the sum (their square 84 % of it). Phase noise at each 2.0 GHz phase
(estimate): −93.8, −101.3, −104.8, −124.3 and −128.1 dBc/Hz at 10 kHz,
100 kHz, 1 MHz, 10 MHz and 40 MHz; the free-running oscillator −110.6
dBc/Hz at 1 MHz (4 GHz). Operating point: band 3, pump code 10 (the
loop's Icp 266.0 µA), vt0 0.674 V, KVCO 79.9 MHz/V, model bandwidth 2.56
MHz; the oscillator's Γrms 0.403, Γdc 0.092 from the kicks (at 3.993
GHz, single-ended amplitude 0.629 V), df/dI −0.825 MHz/µA direct and
−0.661 MHz/µA from the ISF (flicker scaled by 1.557); the PFD's on-time
share 0.050; the buffer stage's small-signal gain 0.271. The whole run of
49b2a2a, on the oscillator's schematic and the differential phase
buffers, gave 1.159 ps (its dividers' and buffers' term 1.062 ps); the
table below is of the budget before those buffers.

Run: the whole run of 32c2210 (`.ci/run` on a clean clone; bench noise at slow; extracted layout (pump), schematic (other blocks); 1172 s, beside the whole run's other benches; kept as its record):

| source (how it is estimated) | rj at each 2.0 GHz phase, 10 kHz to 40 MHz (estimate) |
|---|---|
| pump: noise current into its output held at vt0, both mirrors on the output for the PFD's on-time share (0.050: white part weighted by it, the rest by its square), on the dump node for the rest | 0.237 ps |
| bias block: its outputs' noise, into the pump through the pump's gain from iref (UP and DN mostly cancel) and into the oscillator through df/dI = −0.790 MHz/µA (two transients at ±5 % bias) | 0.324 ps |
| loop filter: R1 and R3 thermal noise through the filter and KVCO with the tuning path's pole-zero pair | 0.072 ps |
| oscillator: Γrms 0.382, Γdc 0.086 from the kicks; its devices' noise from `.noise` at 16 points of the cycle (quasi-static); flicker scaled by 1.65, the square of the direct df/dI over the one the ISF predicts; the coil's thermal noise from its elements | 0.159 ps |
| reference: assumed, not simulated (−140 dBc/Hz at 10 kHz falling 20 dB a decade, −155 dBc/Hz floor) | 0.064 ps |
| dividers and buffers: each stage taken as the phase buffer's first stage at its switching point (one short `.noise`), five feedback stages, input swing 0.26 V a side assumed | 0.257 ps |
| **noise.rj_ps** (row random_jitter ≤ 1.5 ps rms) | **0.511 ps rms (estimate)** |

Phase noise at each 2.0 GHz phase (estimate): −110.8, −114.0, −111.0,
−133.4 and −138.1 dBc/Hz at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 40 MHz; the
free-running oscillator −111.2 dBc/Hz at 1 MHz (4 GHz). Operating point:
band 2, pump code 11 (the loop's Icp 290.8 µA, its gain on a moving
output), vt0 0.864 V, KVCO 79.1 MHz/V, model bandwidth 2.84 MHz. The pump
and the bias block's shares rose against the earlier design's (0.179 and
0.276 ps, code 15, 3.74 MHz): the pump's noise is referred through its
gain on a moving output, and the PFD's on-time share is 0.050 with the
299 ps reset pulse (0.036 before). The plot (`make noise-plot`,
`model/noise_plot.py` from this run's phase_noise.csv) gives the phase
noise by source. Not run: the typical and fast corners. Notes:
docs/failures/noise-isf-kick-spread.md. The table and the paragraph after it are of the design of 32c2210; the
whole run of 12a11ab's figures (above) are the budget on the present
design. The plot (docs/img/phase_noise.png) is of 32c2210's run and was
not made again.

![phase noise by source](docs/img/phase_noise.png)

## Spread-spectrum mode — model (the logic on the real-number models), schematic (phsel), estimate (noise); signoff/ssc.toml

The specification's section 6: a triangular down-spread of up to 0.5 % at
30 to 33 kHz by a fractional-N feedback divider, and integer-mode tracking
of a spread reference. Built: the phase-switching stage (cell phsel,
`analog/phsel.spice`), the modulator and the profile in the logic
(`rtl/ssc_dsm.sv`, `rtl/ssc_profile.sv`, `rtl/ssc_ctrl.sv`), their
registers (`ssc` at 0x18, `frac` at 0x1C, status bits `dsm_on`, `ssc_run`:
docs/regmap.md), the bring-up calls `pll_ssc_enable` / `pll_ssc_disable`,
the real-number models with the stage, the bench ssc and the noise budget's
fractional mode. Not built: the transistor loop in fractional mode (rows
frac_lock, frac_spur: signoff/pending).

**How the divider is fractional.** Each feedback period the modulator's
output y (MASH 1-1-1, −3 to +4) asks the stage for |y| steps of one
quadrature phase (125 ps, half an oscillator cycle), advancing for y > 0:
that period's modulus is 32 − y/2, so N = 32 − α/2 for the fraction α, and
a down-spread d is α = 64 d (N = 31.84 at 0.5 %). The stage reads the
request (ph_adv, ph_n, which the logic presents on fb's falling edge) on the
3rd rising edge of fck after fb's rising edge and makes one step a fck
cycle, slots 3 to 6. The modulator's own phase on the feedback edge,
p = e3[k] − 2 e3[k−1] + e3[k−2] in steps, stays within ±2 steps (±250 ps),
inside the retiming window (±437.5 ps at fast, ±600 typical, ±837.5 slow)
with the static error and the ramp's tracking error beside it: the lock
detector is unchanged (rtl/lock_detect.sv's header gives the arithmetic).
Band search and acquisition run at the spread's centre fraction, and the
profile starts on lock from its midpoint.

**The profile.** Depth code 0 to 10 of 0.049 % (490 ppm; codes 11 to 15
act as 10): the 0.5 % setting, code 10, programs a bottom at 4,900 ppm,
100 ppm under the 5,000 ppm bound, for the loop's overshoot at the
triangle's turns (with a bottom at exactly 5,000 ppm the model measured
5,003.8 to 5,010.7 ppm: docs/failures/ssc-depth-overshoot.md). Period in
reference cycles, default 3,968: 30.75 / 31.50 / 32.26 kHz at 122 / 125 /
128 MHz.

**The phase-switching stage (cell phsel) — schematic.** A CML selector:
four differential input pairs, one on each 2.0 GHz phase (I, Q, IB, QB on
the quadrature divider's pairs), whose currents every one of them conducts
whatever is selected (an unselected pair's current is steered into a dummy
load), so each of qi, qib, qq, qqb carries three gates of W 6 / L 0.15
whatever the stage selects; a step cross-fades the output from one phase to
the next (the gate turning on rises fast, the one turning off falls as a
ramp). Control in static CMOS on fck (the feedback buffer's 1.0 GHz): a
2-bit Johnson phase register, a slot detector from fb, a 3-bit shift
register of the request. Its bench (benches/phsel.sp in the real feedback
chain: the quadrature divider on a 4.0 GHz drive, the second div2_cml, its
buffer and div8_tspc after the stage; 66 feedback periods of a fixed-seed
random request sequence over −4 to +4 steps, read by meas/phsel.py) runs at
every corner inside bench ssc of signoff/ssc.toml, which prints its
figures as phsel_*; the real-number model takes its four steps.

Figures of the whole run of c68be00 (`.ci/run` on a clean clone,
2026-12-22; bench ssc of signoff/ssc.toml; the stage's figures
**schematic**, the profile's **model**: the logic on the real-number models
from the corner's block runs on the pump's and the oscillator's
extractions and the other blocks' schematics, with the stage's steps from
its bench), typical / slow / fast:

| figure | typical | slow | fast |
|---|---|---|---|
| stage: steps I→Q, Q→IB, IB→QB, QB→I (retard; an advance is the negative) | 125.09 / 124.90 / 125.10 / 124.92 ps | 125.19 / 124.79 / 125.21 / 124.81 ps | 124.96 / 125.03 / 124.97 / 125.04 ps |
| stage: step spread, delay | 0.197 ps, 44.5 ps | 0.417 ps, 53.1 ps | 0.075 ps, 34.3 ps |
| stage: glitches over 66 periods (runts, double edges, a period off 32 − y/2 by more than 31.25 ps) | 0 (worst period error 9.9 ps) | 0 (13.5 ps) | 0 (11.9 ps) |
| stage: supply current | 1.194 mA | 1.124 mA | 1.243 mA |
| stage: worst device voltage (ds) | 1.947 V | 1.857 V | **2.043 V** (over 1.95 V: open, signoff/pending vdev_phsel) |
| ssc.depth_min_ppm / depth_max_ppm (4500 to 5000) | 4897.8 / 4904.4 | 4899.5 / 4900.3 | 4899.1 / 4909.6 |
| ssc.fmod_min_khz / fmod_max_khz (30 to 33) | 30.747 / 32.258 | 30.744 / 32.257 | 30.745 / 32.259 |
| ssc.lol_events (both cases, three references) | 0 | 0 | 0 |
| ssc.vtune_margin_v (≥ 0) | 0.081 V | 0.023 V | **0.008 V** |
| ramp's tracking error, settled (first window after lock) | 12.8 ps (64.8) | 18.6 ps (165.7) | 9.2 ps (30.8) |

The tuning margin is met but thin at slow and fast: band search picks the
band for the spread's centre, and at fast the least distance of vtune from
0.4 or 1.4 V over the two cases and three references is 8 mV (at 125 MHz
at fast band 10, at slow band 3: the band's own position in its range, not
the spread, which takes 0.24 to 0.38 V of vtune). Integer mode with the
reference itself spread 0.5 % down at 33 kHz (typical): depth 5000.8 /
4999.6 / 5004.2 ppm at 122 / 125 / 128 MHz (the reference's own spread
tracked), no loss of lock, tuning margin 0.100 V at least. Each
reference's figures are in the bench's log (build/signoff/ssc/spec/ssc/).

Fractional-mode jitter: noise.rj_frac_ps 0.657 ps rms at slow (estimate;
the section "Noise budget").

The modulator's own bench (`python3 tb/run_dsm.py`, Icarus; run by the
tests and by ssc.toml's fault, a carry between two stages dropped, which it
catches by its noise shaping): the mean of y within ±6.1e-5 of the fraction
at 0, 2^-24, 0.32, 0.5, 0.123456789 and 1 − 2^-24; y in −3..+4; the
modulator's phase within ±2 steps; the shaping 58.3 / 59.9 / 60.4 dB a
decade over fs/1024 to fs/64 (third order: 60), its level within 0.5 dB of
the theory; the profile's depth 4899.99 ppm at code 10 and 2450.0 at code
5, its period exactly 3968 and 4001 cycles (a development run on the tree
of c68be00, 2026-12-22).

Not built or not run: the transistor loop in fractional mode (frac_lock,
frac_spur; the stage is not yet in analog/pll_analog.spice and takes its
iref from a tenth bias output it does not have yet); the stage's bench
drives each request 0.7 ns after fb's rising edge, not after its falling
edge as the logic now presents it (the stage reads it at slot 3 either
way); the stage's mismatch and the 12 supply and temperature combinations;
the Python loop model (model/loop.py) does not take the modulator (the
noise budget does).

## Temperature and supply range — extracted layout (pump), schematic (other blocks), development runs

Signoff's three corners pair each process with one temperature and one
supply (typical: tt, 27 °C, 1.8 V; slow: ss, 85 °C, 1.71 V; fast: ff,
−40 °C, 1.89 V), while the specification's range is −40 to 85 °C at 1.71 to
1.89 V. **[docs/pvt.md](docs/pvt.md)** takes each process at both ends of
temperature and of supply, 12 combinations, in development runs of
2026-12-21 (`model/pvt.py`; not a sign-off check and not in CI): the
block benches retime, pfd and div as signoff builds their decks, and the
characteriser's bench model, each combination on signoff's header for its
process with `.temp` and the supply set. The tree was commit 24430cb's
blocks and benches (with the characteriser's fix below), so these runs
hold none of this round's block changes: the earlier varactor groups, phase buffers and filter, and the second divider's 2.5 µm loads. Figures: the pump's extracted layout, every other block's schematic.

The drawn oscillator's range at the 12 combinations is a sign-off row
(osc_range_drawn of signoff/vco.toml): the whole run of 12a11ab gave
3.04 to 6.34 % of margin, extracted layout (the oscillator's section).

**The closed loop at combinations** (`make loop-pvt COMBO=P/T/V`,
docs/pvt.md's last section and its table; development runs of
2026-12-22, not in CI; the pump's extraction, every other block's
schematic, the oscillator as it stood before it was drawn and resized and
the filter before its re-derivation, div8_tspc with its reset release
retimed to its clock): every run locks. ff, 85 °C, 1.89 V (which did not
lock before the divider's release latch, docs/failures/loop-pvt-ff-hot.md):
band 12, code 14, static phase error 21.2 ps, spur_dbc / spur_fft_dbc
−76.5 / −77.0 dBc, 47.75 mW, gain_est_ratio 0.887, settle_err 3.9 %,
overshoot_err 9.9 %, 31 minutes. ss, −40 °C, 1.71 V: band 2, code 11,
74.3 ps, −78.3 / −76.1 dBc, 32.48 mW, 0.960, 3.1 %, 6.4 %, 40 minutes,
5.39 ms a point of the closed loop against typical's 4.93 ms (1.09
times; the 2.6-fold cost seen once before was not seen, its cause not
found). tt, 27 °C, 1.8 V: 26.6 ps, −91.3 / −80.3 dBc, 37.12 mW, 0.957.
Not run there: the other nine combinations.

**The closed loop on the drawn oscillator at combinations** (`make
loop-pvt`, development runs of 2026-12-22 on the circuits of the whole run
of 12a11ab: extracted layout (pump, oscillator), schematic (other blocks);
docs/pvt.md's section on the drawn oscillator, wall times of a loaded
machine): every run that finished locks. ff, 85 °C, 1.71 V: band 10,
code 12, 23.0 ps, spur_dbc / spur_fft_dbc −76.2 / −76.6 dBc, 37.97 mW,
gain_est_ratio 0.966. ff, 85 °C, 1.89 V: band 10, code 12, 23.5 ps,
−71.9 / −73.0 dBc, 47.92 mW, 0.979. ss, 85 °C, 1.89 V: band 3, code 10,
4.5 ps, −76.5 / −76.8 dBc, 37.76 mW, 1.120. ss, −40 °C, 1.71 V: band 3,
code 10, 75.6 ps (over the 40 ps stretch, inside the 100 ps row), −70.7 /
−71.5 dBc, 32.79 mW, 0.948. With the whole run's fast (ff, −40 °C,
1.89 V) and slow (ss, 85 °C, 1.71 V) corners, six of the 12 combinations
lock on the drawn oscillator; the loop at ff −40 °C 1.71 V, ss −40 °C
1.89 V and the four tt combinations was not run for time (four of them
started and stopped; signoff/pending, loop_pvt_drawn).

What broke, and the fixes as the notes give them:

- **The feedback divider, hot at ff and tt.** At ff 85 °C 1.89 V, ff
  85 °C 1.71 V and tt 85 °C 1.89 V the second div2_cml (the feedback
  path's, clocked by the quadrature divider's I pair) did not divide:
  fb's first two rising edges came 3.99, 3.98 and 5.00 ns apart instead of
  8 ns, and the div bench's nominal point failed with no figure. Cause
  (docs/failures/pvt-div2-feedback-ff-hot.md): that divider's own output
  swing, with the resistor loads at their low corner and the devices hot,
  is too small to switch the other latch's data pair (its output 1.648 to
  1.684 V at ff 85 °C 1.89 V). Fix: its four loads 4.5 µm long (the
  parameter rl of div2_cml; the quadrature divider keeps 2.5 µm, and the
  clock input, so the first divider's I-pair load, is unchanged).
  Development runs of the div bench's nominal point at ff 85 °C 1.89 V
  with the second divider's loads alone varied: 3.0 µm did not divide,
  3.5 and 4.5 µm did (output 1.178 to 1.867 V at 4.5 µm); with 4.5 µm it
  also divides at ss −40 °C 1.71 V (0.772 to 1.683 V) and tt 85 °C 1.89 V
  (1.050 to 1.862 V). After the fix, on the present tree (the div bench
  at signoff's three corners and model/pvt.py's div decks at all 12
  combinations, development runs; schematic; the note's "Runs after the
  fix"), every run ends without an error and the chain divides by 32 at
  each; the quadrature divider's div2_fmax_ghz is 6.5 to 10 and its
  div2_amin_v 0.02 to 0.15 V (0.12 and 0.15 V at ff 85 °C, 1.71 and
  1.89 V), div8_fmax_ghz 4 to 7. docs/pvt.md's own table and list of
  failures are of the runs before the fix. benches/quad.sp's own second
  divider keeps the default loads.
- **The characteriser's oscillator runs, fixed in length.** At ff 85 °C
  1.89 V the settling run's first span did not settle (a tail of about
  45 ns) and bench model failed, the oscillator not characterised; at ss
  −40 °C 1.71 V the tank started far later (points of the sweep reached
  1 V peak to peak at up to 10.83 ns, the window fixed at 10 ns) and the
  sweep read up to 10.4 MHz low without a word. Fix (model/characterise.py,
  docs/failures/char-osc-run-lengths.md): every oscillator run's length
  follows the start-up and settling it measures, with a bounded count, and
  a tank that does not start fails plainly. The fixed-length oscillator
  runs outside the characteriser (the noise bench's, the loop bench's
  settling run) were left as they are and not run at the new
  combinations.

The model bench at the combinations run (docs/pvt.md; model, from the
blocks' runs at each combination; every row's limit met: bw_min_mhz ≥ 1.5,
bw_max_mhz ≤ 4, pm_min_deg ≥ 50, lock_time_us ≤ 10, f_lo_ghz ≤ 3.904,
f_hi_ghz ≥ 4.096):

| combination | bw_min_mhz | bw_max_mhz | pm_min_deg | lock_time_us | f_lo_ghz | f_hi_ghz |
|---|---|---|---|---|---|---|
| ss, −40 °C, 1.71 V | 2.031 | 3.254 | 55.1 | 6.442 | 3.52 | 4.136 |
| ff, 85 °C, 1.89 V | 2.325 | 3.069 | 55.41 | 8.015 | 3.862 | 4.435 |
| tt, −40 °C, 1.71 V | 1.964 | 3.318 | 56.26 | 6.767 | 3.698 | 4.297 |
| tt, 85 °C, 1.89 V | 2.249 | 2.973 | 56.57 | 7.999 | 3.686 | 4.275 |

Signoff's own slow and fast corners are two of the 12; their model-bench
figures there are the whole sign-off run of 24430cb's. The retiming
window (bench retime) runs from ±437.5 ps (ff, −40 °C, 1.89 V) to ±806.2
ps (ss, 85 °C, 1.71 V) over the 12; the PFD (bench pfd, run at ss −40 °C
1.71 V and ff 85 °C 1.89 V only) shows no dead zone and a monotonic
characteristic at both, reset pulse 387.8 and 251.7 ps; in those runs,
where the divider chain divides, div2_fmax_ghz is 5.5 to 8 and
div8_fmax_ghz 4 to 7.

Seen beside the failures (no row reads them; docs/pvt.md): the PFD's
cp_slope_ratio 1.085 at ss −40 °C 1.71 V and 1.075 at ff 85 °C 1.89 V,
outside the 5 % for which its reset pulse was chosen (1.026 to 1.036 at
signoff's corners), and its q0_c15_worst_fc 18.22 fC at ss −40 °C 1.71 V
(4.53 to 7.51 fC at signoff's corners); the pump's largest UP/DN mismatch
of its DC currents 1.30 % at ff 85 °C 1.89 V and 0.50 to 0.60 % at ss and
tt −40 °C 1.71 V (0.10 to 0.24 % at signoff's corners); the oscillator's
settling after en 42.35 ns at ff 85 °C 1.89 V and 17.64 ns at ss −40 °C
1.71 V (8.8 to 8.9 ns at signoff's corners), while the lock times on the
model, which carry it, stay within 6.4 to 8.0 µs.

**The present PFD at all 12** (bench pfd, `python3 model/pvt.py decks OUT
all --bench pfd --cells CELLS`, CELLS the cells of a pfd run of this PFD
at typical: the drawn pump's extraction, every other block's schematic;
2026-12-22; every run ended without an error):

| combination | gs / gd / gb / ds (V) | dead_zone_ps | monotonic | reset_pulse_ps | cp_slope_ratio | fmax_mhz | q0_c15_worst_fc |
|---|---|---|---|---|---|---|---|
| tt, −40 °C, 1.71 V | 1.849 / 1.848 / 1.849 / 1.872 | 0 | 1 | 323.0 | 0.934 | 500 | 10.76 |
| tt, −40 °C, 1.89 V | 2.034 / 2.033 / 2.034 / 2.085 | 0 | 1 | 269.2 | 1.036 | 1000 | 13.19 |
| tt, 85 °C, 1.71 V | 1.842 / 1.841 / 1.842 / 1.849 | 0 | 1 | 334.7 | 1.041 | 1000 | 19.12 |
| tt, 85 °C, 1.89 V | 2.027 / 2.025 / 2.027 / 2.076 | 0 | 1 | 288.8 | 1.070 | 1000 | 13.05 |
| ss, −40 °C, 1.71 V | 1.852 / 1.904 / 1.862 / 1.931 | 0 | 1 | 386.4 | 1.090 | 500 | 18.35 |
| ss, −40 °C, 1.89 V | 2.040 / 2.039 / 2.040 / 2.057 | 0 | 1 | 316.3 | 0.977 | 500 | 13.33 |
| ss, 85 °C, 1.71 V | 1.867 / 1.899 / 1.872 / 1.898 | 0 | 1 | 399.0 | 1.015 | 500 | 11.72 |
| ss, 85 °C, 1.89 V | 2.034 / 2.032 / 2.034 / 2.044 | 0 | 1 | 340.2 | 1.045 | 500 | 15.66 |
| ff, −40 °C, 1.71 V | 1.841 / 1.853 / 1.841 / 1.916 | 0 | 1 | 284.0 | 1.017 | 1000 | 18.42 |
| ff, −40 °C, 1.89 V | 2.025 / 2.024 / 2.031 / 2.050 | 0 | 1 | 240.9 | 1.034 | 1000 | 13.19 |
| ff, 85 °C, 1.71 V | 1.833 / 1.834 / 1.833 / 1.914 | 0 | 1 | 291.5 | 1.064 | 1000 | 16.75 |
| ff, 85 °C, 1.89 V | 2.017 / 2.015 / 2.029 / 2.036 | 0 | 1 | 254.7 | 1.074 | 1000 | 10.54 |

ss, 85 °C, 1.71 V and ff, −40 °C, 1.89 V are signoff's slow and fast
corners and give the bench's figures there to the printed digits. No dead
zone and a monotonic transfer at all 12. The device voltages are within
1.95 V at every 1.71 V combination and over it at every 1.89 V one (2.04
to 2.09 V, drain to source), as at the fast corner. cp_slope_ratio is
outside 1 ± 0.05 at five (1.090 at ss −40 °C 1.71 V, 1.074 at ff 85 °C
1.89 V, 1.070 at tt 85 °C 1.89 V, 1.064 at ff 85 °C 1.71 V, 0.934 at tt
−40 °C 1.71 V): the reset pulse was chosen at signoff's three corners only.
The net charge at code 15 is 10.5 to 19.1 fC. A first run of the 12 on the
cut of the PFD with stronger NAND holders gave the same picture
(docs/failures/pfd-device-voltage.md).

Not run (docs/pvt.md gives the reasons, time among them): the model bench
at the other six new combinations; the osc, cp, cp_pulse, bias, lf, quad,
loop and noise benches at any new combination; the retime and div benches
at the new combinations on the present PFD and divider (the div bench's
circuit holds no PFD; its runs above are on the divider before the clock
input's load).

## Run times and what was not run

- The last whole run: `.ci/run` on a clean clone of c68be00 (the
  spread-spectrum mode in the logic, the models, bench ssc and the noise
  budget; its transistor loop not built), an empty HOME, this 8-core
  machine, 2026-12-22, 17:29 to 18:52: 82.8 minutes (4966 s) of wall time,
  rc 2, 597.2 CPU-minutes (user 35120.3 s, system 712.3 s; a 2-core
  machine would need at least 298.6 minutes), nothing else running beside
  it. rc 2 is ssc.toml's SIGNOFF FAIL on a pending row for a stretch row
  (docs/failures/ssc-pending-stretch-row.md); every other configuration
  passed. Its parts:
  - `signoff run signoff/slorq.toml` SIGNOFF PASS, 78.5 minutes, 383.0
    CPU-minutes: spec 3568 s (32 of 32), faults 1141 s (9 of 9); the loop
    bench 3133 / 3411 / 2825 s at typical / slow / fast, the model bench
    3035 to 3047 s a corner, noise 2066 s (all at a machine load of 30 to
    39 for the first hour).
  - `signoff run signoff/ssc.toml` SIGNOFF FAIL as above, 81.3 minutes,
    168.3 CPU-minutes: spec 4778 s (bench ssc 4745 to 4765 s a corner:
    the characterisation about 3020 s, the stage's bench beside it, then
    the logic runs), its fault 102 s.
  - `signoff run signoff/cp.toml` SIGNOFF PASS, 9.7 minutes;
    `signoff run signoff/vco.toml` SIGNOFF PASS, 21.3 minutes.
  - pytest 823 passed; the real-number models' 180 known-answer cases
    passed.
  - Past CI's 60-minute aim: docs/failures/ci-ssc-run-time.md.
- `signoff run -j 4 signoff/ssc.toml` on a clean clone of 3071201 (the
  commit after c68be00: the pending row taken out), after `make setup
  layout`, alone on the machine, 2026-12-22 18:55 to 19:25: spec OPEN, 7
  of 9 items met in 1768 s, frac_lock and frac_spur the only failures
  (pending, not built); its fault caught (94 s); last line SIGNOFF OPEN;
  31.3 minutes of wall time, 143.0 CPU-minutes.
- The last whole run: `.ci/run` on a clean clone of 12a11ab, an empty
  HOME, this 8-core machine, 2026-12-22, 11:26:41 to 12:38:30: 71.8
  minutes (4309 s) of wall time, rc 2, 276.3 CPU-minutes of every process
  it started (user 16272.3 s, system 304.0 s; a 2-core machine would need
  at least 138.1 minutes). rc 2 is `make test`'s: its unit step failed on
  one test (below); every sign-off run ended as given here. From about
  12:20, while slorq.toml's faults ran, six development runs of the
  transistor loop ran beside it at the normal priority, so its wall time
  is not that of a machine with nothing else running. Its parts (the times below are the benches'
  own logs and each configuration's `.time` file):
  - the lock check, the Python packages, the logic's lint (Verilator,
    Yosys) and both layouts' builds (Magic: the pump and the oscillator,
    each extracted flat and its parallel unit cells joined: the
    oscillator's 332 MOS devices into 43), then side by side the tests
    and the sign-off runs. pytest: 657 passed and 1 failed in 190 s: the
    failure is tests/test_logic_band_search.py, which calls the Icarus
    runner `compile_run` with a keyword `timeout_s` that the runner no
    longer takes since the logic benches lost their wall-clock time-out
    (TypeError before any simulation): the band search's unit bench did
    not run, and `make test`'s unit step failed on it, so the real-number
    models' known-answer benches (`make rn-test`, started after the unit
    tests in the same sub-make) did not run either; the real-number models'
    section's 180 checks are of an earlier run.
  - `signoff run signoff/slorq.toml`: SIGNOFF PASS, 70.5 minutes of
    wall time and 237.1 CPU-minutes (user 13990.1 s, system 236.0 s).
    Its spec check 2027 s, 32 of 32 items met (the model's agreement in
    loop gain, model_agrees_gain, among them for the first time). The
    loop benches 1787 / 2017 / 1612 s (typical / slow / fast), their
    closed loops 285,050 / 333,552 / 240,332 points at 5.38 / 5.30 / 5.57
    ms a point (1533 / 1769 / 1338 s of analysis), started at once; the
    model benches at nice 10 1432 / 1446 / 1442 s and the noise bench
    1161 s beside them; the osc benches on the drawn oscillator's
    extraction 590 / 581 / 619 s; the quad benches about 21 s a corner; the logic bench 145 s, the flow 292 s, the bring-up 33
    s. The faults 2201 s, 7 of 7 caught: the five logic faults by
    logic_bench (6 to 105 failures; 3.4 to 16.8 minutes), swap_up_dn by
    lock_typical (locked = 0; 10.2 minutes), cp_msb_leg_half_bandwidth by
    loop_bandwidth_low (the copy's layout rebuilt, then the model bench at
    the three corners: bw_min_mhz 1.046 MHz at slow, 1.49966 MHz at
    typical, 1.749 MHz at fast, against the row's 1.5; 1659 / 218 / 229
    s, slow's beside the development loop runs).
  - beside it, one after another at the normal priority, cp.toml,
    ssc.toml and vco.toml. `signoff run signoff/cp.toml`: SIGNOFF PASS, 6.7 minutes of wall time and 7.3
    CPU-minutes (user 435.8 s, system 3.0 s): spec 308 s (pump_compliance
    4.25 % at worst, slow), DRC 18 s, LVS 7 s, extraction 6 s, the
    layout fault caught by LVS in 92 s.
  - `signoff run signoff/ssc.toml`: SIGNOFF OPEN in 0.8 s of wall time
    (0.8 CPU-seconds): 0 of its 9 rows measured, each pending as not
    built (the profile generator, the modulator, the fractional divider
    and the phase-switching stage, with their benches ssc, noise and
    fracloop).
  - `signoff run signoff/vco.toml`: SIGNOFF PASS, 15.0 minutes of wall
    time and 26.2 CPU-minutes (user 1510.2 s, system 61.1 s): spec 890 s
    (osc_range_drawn at the 12 combinations, 3.04 % at least, and its
    stretch row), DRC 10 s, LVS 4 s (85 devices and 11 ports),
    extraction 3 s (2,082 fF of wiring), the layout fault caught by LVS
    in 9 s.
- Not run in that run: the benches of slorq.toml that no row uses (cp,
  bias, cp_pulse, lf, pfd, retime, div, loop_behav; signoff lists them),
  so this datasheet's pump-on-a-moving-output, PFD, retiming-flop,
  filter and div figures are of the development runs their sections name;
  the noise budget at typical and fast; the pump's mismatch (cp.toml:
  mismatch was not simulated); `make loop-range` (122 and 128 MHz) on
  this design; the quad bench's 100 seeds; model/bands.py's per-band
  table and the phase-noise plot on the drawn oscillator (the tuning-curve
  and lock-transient plots are from this run's records). The transistor
  loop at the combinations of process, temperature and supply on the drawn
  oscillator: four run (development runs, 43.6 to 66.1 minutes each on a
  loaded machine), six not run for time (the range section, docs/pvt.md).

Earlier whole runs, for the record:

- The run of 8176d93: `.ci/run` on a clean clone of 8176d93 (49b2a2a's
  circuits, benches and parameters; documents, the loop deck's header
  comment and model/pvt.py changed), an empty HOME, this 8-core machine
  with nothing else running, 01:29 to 02:07 on 2026-12-22: 38.6 minutes
  of wall time, rc 0, 231.2 CPU-minutes (a 2-core machine would need at
  least 115.6 minutes). `signoff run signoff/slorq.toml`: SIGNOFF PASS,
  37.5 minutes, 216.6 CPU-minutes; spec 1735 s, 31 of 31; the loop
  benches 1533 / 1725 / 1360 s, the model benches 1119 / 1111 / 1127 s,
  the noise bench 1100 s; faults 513 s, 7 of 7 caught. `signoff run
  signoff/cp.toml`: SIGNOFF PASS, 20.1 minutes (spec 1137 s, DRC 164 s,
  the layout fault caught in 69 s). pytest: 626 passed in 146 s. The
  loop's figures equal those of 49b2a2a's run below to the printed digit
  (phase error 26.51 / 13.33 / 19.26 ps, spur_dbc −91.01 / −83.62 /
  −89.38 dBc, power 37.12 mW at typical). Figures not compared row by row
  beyond the verdicts and the loop's.

- The run of 49b2a2a: `.ci/run` on a clean clone of 49b2a2a (the PFD with
  the holders of its series stacks, div8_tspc with the load on its clock
  input, the typical parameters regenerated), an empty HOME, this 8-core
  machine, 00:15 to 00:58 on 2026-12-22, with three development runs at
  nice 19 beside it (the loop at 122 and 128 MHz, below, and the pfd bench
  at the range's combinations): 43.0 minutes of wall time, rc 0, 245.4
  CPU-minutes of what it started (a 2-core machine would need at least
  122.7 minutes). `signoff run signoff/slorq.toml`: SIGNOFF PASS, 42.0
  minutes and 229.7 CPU-minutes; spec 1884 s, 31 of 31 items met; the
  loop benches 1669 / 1875 / 1488 s (typical / slow / fast), their closed
  loops at 4.94 / 4.92 / 5.19 ms a point; the model benches 1620 / 1599 /
  1623 s and the noise bench 1579 s at nice 19 beside them; the faults
  633 s, 7 of 7 caught (the five logic faults by logic_bench, swap_up_dn
  by lock_typical, cp_msb_leg_half_bandwidth by loop_bandwidth_low, 1.058
  MHz at slow). `signoff run signoff/cp.toml` beside it at nice 19:
  SIGNOFF PASS, 28.7 minutes, 9.4 CPU-minutes (spec 1637 s, LVS 330 s,
  DRC 408 s, the layout fault caught in 84 s). pytest: 626 passed in 160
  s. The machine ran fast this hour, as in the run of d0ea0dc below; the
  run of dfc5311 (67.8 minutes) stays the figure to plan with. Within CI's
  aim of 90 minutes on 8 cores; one corner's loop not within 20 minutes on
  one core (23 to 27 minutes of closed loop here, 34 to 46 in the run of
  dfc5311), and a 2-core machine not within 120 minutes.
- Run for this round's changes besides it (development runs, 2026-12-21
  and 22): the div bench at the three corners and the quad bench nominal
  at the three corners and with the row's 30 seeds, on the divider with
  its clock-input load; the pfd, cp_pulse and retime benches at the three
  corners and the pfd bench at the 12 combinations of the range's ends, on
  the present PFD; the model bench at the three corners (`make
  loop-presets`: the preset bands unchanged, 7 / 2 / 12; the typical
  parameters regenerated from its typical run); the loop at 122 and 128
  MHz. Not run: the quad bench's 100 seeds with the clock-input load; the
  model bench at the six combinations not run before; the osc, cp, bias,
  lf, quad, noise and loop benches at any combination other than
  signoff's corners; the div and retime benches at the new combinations
  on the present blocks; the noise budget at typical and fast.

- The run of d0ea0dc: `.ci/run` on a clean clone of d0ea0dc (the tree of
  dfc5311 below with documents, comments and the results generator's pump
  tag changed), an empty HOME, this 8-core machine with nothing else
  running, 20:38 to 21:20: 41.6 minutes of wall time, rc 0, 247.0
  CPU-minutes (a 2-core machine would need at least 123.5 minutes);
  slorq.toml SIGNOFF PASS (spec 1850 s, 31 of 31; faults 570 s, 7 of 7
  caught; the loop benches at typical 1612 s and at fast 1453 s),
  cp.toml SIGNOFF PASS. The same work took 372.6 CPU-minutes in the run
  of dfc5311 two hours before: the machine ran about 1.5 times faster
  (as seen before, docs/failures/loop-run-time.md attempt 5), so the run
  of dfc5311 below stands as the figure to plan with. Its figures were
  not compared row by row with that run's here beyond the verdicts.

- The run of dfc5311: `.ci/run` on a clean clone of commit
  dfc5311 with an empty HOME, on this 8-core machine with nothing else
  running, 19:20:41 to 20:28:31: 67.8 minutes of wall time, rc 0, and
  372.6 CPU-minutes of every process it started (a 2-core machine would
  need at least 186.3 minutes: not within CI's 120). Its parts:
  - the logic's lint and the layout's build, then side by side the tests
    (pytest, 626 passed in 218 s; the real-number models' known-answer
    benches) and the two sign-off runs;
  - `signoff run signoff/slorq.toml`: SIGNOFF PASS, 66.1 minutes of wall
    time and 349.9 CPU-minutes. Its spec check 3140 s, 31 of 31 items
    met; the loop benches 2638 / 3128 / 2371 s (typical / slow / fast),
    their closed loops 282,778 / 333,587 / 239,118 points at 8.17 / 8.34 /
    8.50 ms a point (about 38.5 / 46.4 / 33.9 minutes), started about 8
    minutes in; beside them at nice 19 the model benches 1683 / 1676 /
    1700 s and the noise bench 1650 s. The faults 827 s, 7 of 7 caught:
    the five logic faults by logic_bench in 3 to 11 minutes, swap_up_dn by
    lock_typical in 6.6 minutes (its loop leaves the tuning range),
    cp_msb_leg_half_bandwidth by loop_bandwidth_low in 13.7 minutes (its
    layout rebuilt in the copy in 2 minutes, then the model bench at the
    three corners one after the other, 196 / 272 / 228 s; 1.05 MHz at
    slow against the row's 1.5).
  - `signoff run signoff/cp.toml`, beside it at nice 19: SIGNOFF PASS,
    30.4 minutes of wall time and 13.9 CPU-minutes (spec 1718 s, DRC 228 s,
    the layout fault caught in 103 s).
- Against the run of 9a15b96 below (123.6 minutes, 466.1 CPU-minutes):
  KLU for the decks that hold the pump's extraction (the loop's closed
  loop about 8.3 against 13 ms a point), the model bench's decks in one
  pool of up to 8 runs, the model and noise benches and cp.toml at nice
  19, and the tests beside the sign-off runs
  (docs/failures/loop-run-time.md, attempt 8). Within CI's aim of 90
  minutes on 8 cores. One corner's loop is still not within the 20-minute
  aim on one core (34 to 46 minutes of closed loop in this run), the whole
  run not within 30 minutes, and a 2-core machine would not end it within
  120 minutes.
- The run before it, of 549eb59 (the same circuits, benches and figures;
  `make test` then started its sub-makes with -j 3): 71.9 minutes, rc 2.
  The flow bench failed at once, its seven rows without a value: the
  stock flow's make had inherited that -j through signoff
  (docs/failures/flow-inherited-make-flags.md). Every other row met; the
  faults 7 of 7 caught in 814 s; 389.0 CPU-minutes.

The run of 9a15b96:

- `.ci/run` on a clean clone of commit
  9a15b96 with an empty HOME, on this 8-core machine, from 12:40 with two
  development loop runs (the loop at 122 and 128 MHz) at nice 10 beside it
  and, from 13:30, development runs of the quad bench. 123.6 minutes of wall time, rc 2 (slorq.toml SIGNOFF FAIL: the flow rows below, and the fault swap_up_dn, whose patch no longer applied to the split-supply analog top and is regenerated in the final tree), 466.1 CPU-minutes (a 2-core machine would need at least 233 minutes). Its parts:
  - the tests (pytest, 624 passed in 170 s), lint, the models'
    known-answer benches and the layout's build: about 6 minutes;
  - `signoff run signoff/slorq.toml`: SIGNOFF ERROR on its spec check
    (4817 s; 24 of 31 items: the seven flow rows gave no value, the flow
    stopping in detailed routing with DRT-0218 on an antenna diode that
    global routing's repair had inserted after the pin access that the
    router was told to reuse; worked round after it with PLACE_DENSITY
    0.38, flow/config.mk and docs/failures/flow-antenna-diode-pin-access.md,
    and checked by one flow run on the final tree: every flow row met). Every other row met: the loop benches' closed loops
    239,124 / 333,588 points at 12.96 / 13.31 ms a point (fast / slow);
    the loop benches 4130 / 4805 / 3484 s (typical / slow / fast), the closed loop at typical 282,775 points at 13.28 ms a point;
    the faults, started at 14:06: the five logic faults caught by
    logic_bench (6 to 102 failures each) by 14:20; cp_msb_leg_half_bandwidth
    (its layout rebuilt in the copy, 12 minutes, then the model bench at
    three corners) caught by loop_bandwidth_low; swap_up_dn not run (its
    patch failed); the faults 2245 s, slorq.toml 117.7 minutes in all;
  - `signoff run signoff/cp.toml`, beside it at nice 10: SIGNOFF PASS
    (spec 1782 s; the layout fault caught, 139 s).
- The tree after it (5606432) differed from 9a15b96 in the quadrature
  divider's Q-pair dummy (W = 30 against 31), the flow's placement density
  (0.38 against 0.40), and comments and documents; its landing did not end
  within CI's 7200 s (its log ends in the faults).
- One corner's loop is not within the 20-minute aim on one core (58 to 77
  minutes of closed loop in this run, beside other runs), and a 2-core
  machine would not end the whole run within 120 minutes
  (docs/failures/loop-run-time.md).

The run before it:

- The whole sign-off run of 32c2210: `.ci/run` on a clean clone of commit
  32c2210 with an empty HOME, on this 8-core machine with nothing else
  running, 06:08:22 to 07:16:01: 67.7 minutes of wall time, rc 0, and 337.7
  CPU-minutes (user 328.6, system 9.0) of every process it started, so a
  2-core machine would need at least 168.8 minutes: not within CI's 120.
  Its parts:
  - the layout's build, the tests (pytest, 534 passed in 138 s), lint and
    the models' known-answer benches: about 6 minutes;
  - `signoff run signoff/slorq.toml`: SIGNOFF OPEN, 62.2 minutes of wall
    time and 310.9 CPU-minutes: its spec check 2946 s, 30 of 31 items met
    (the one failure, quadrature_mismatch, pending); every bench up to the
    loops started at once (the load near 21 in the first half hour), the
    model benches at nice 10 took 1533 to 1604 s, the noise bench 1172 s,
    the loop benches 2771 / 2935 / 2469 s (typical / slow / fast), their
    closed loops 40.8 / 44.2 / 35.8 minutes for 284,357 / 325,321 /
    236,031 points; the faults 786 s, all three caught
    (logic_band_search_direction by logic_bench, 48 failures; swap_up_dn by
    lock_typical, locked = 0; cp_msb_leg_half_bandwidth, the copy's layout
    rebuilt, by loop_bandwidth_low, 1.099 MHz at slow against 1.625 without
    it);
  - `signoff run signoff/cp.toml`, beside it at nice 10: SIGNOFF PASS, 24.5
    minutes of wall time, 18.0 CPU-minutes (spec 1383 s; DRC 67 s, LVS 9 s;
    the layout fault caught by LVS, 88 s).
- Against the run of 8e22d97 (85.3 minutes) and the CI aim of 90 minutes on
  8 cores: 67.7 minutes. One corner's loop is still not within the
  20-minute aim on one core (about 36 to 44 minutes of closed loop alone),
  and the whole run not within 30 minutes (docs/failures/loop-run-time.md).
- The development runs of this round (`signoff sim`, several at once on
  the same machine): the loop at the three corners together 3203 to 3741 s
  a bench; the model bench 9 to 15 minutes a corner; the pump bench on the
  extraction about 4 minutes a corner; cp_pulse about 16 minutes a corner
  on the extraction.
- Not run this round: the mismatch run of the pump; the noise budget at
  typical and fast; `make loop-range` (122 and 128 MHz) on this design;
  cp_pulse with a figure for each preset (the bench prints the worst over
  the presets only).

Earlier runs, for the record:


- A whole sign-off run of the earlier design: `.ci/run` on a clean clone of commit
  8e66731 with an empty HOME, on this 8-core machine, 14:38:51 to
  16:37:09: 118.3 minutes, rc 0. Its parts:
  - the tests (pytest, 474 passed), lint, the models' known-answer benches
    and the layout's build: 4.9 minutes;
  - `signoff run signoff/slorq.toml`: SIGNOFF OPEN (30 of 31 spec items
    met; the one failure, quadrature_mismatch, pending). Its spec check
    took 6057 s (101 minutes). signoff ran at most 8 of its benches at a
    time, in the order of the limits file's rows: the oscillator benches
    1319 to 1433 s, the model benches 737 to 812 s (its sweep now two runs
    side by side), the noise bench 482 s, so the loop started at typical
    at once, at slow after 8.2 minutes (when the noise bench ended) and at
    fast after 12.5 (a model bench). The loop benches took 5687 / 5564 /
    4998 s (typical / slow / fast); their closed loops 271,338 / 292,289 /
    245,080 points at 17.56 / 16.76 / 17.94 ms a point; their one-band
    characterisations 50 to 115 s and settling runs about 3 minutes under
    the first minutes' load (22 processes on 8 cores). The quadrature
    bench's 30 samples and three corners 50 to 75 s each, the flow 593 s,
    the logic, bring-up and reset benches under 2 minutes each. The faults
    took 749 s, all three caught;
  - `signoff run signoff/cp.toml`, beside it: SIGNOFF PASS (spec 2311 s,
    the pump bench at fast the longest: its DC sweeps go through gmin
    stepping at every point, docs/failures/loop-run-time.md; the layout
    fault caught, 60 s).
  - Beside it: for about 25 minutes during its closed loops two to four
    short development runs of the loop deck (timing checks), and during
    its faults two runs of a development experiment.
- The machine's speed moved during the day: the same 20 ns piece of the
  typical loop deck took 40.4 s of analysis at 13:20 (machine idle) and
  62.5 s at 16:17 (with only the sign-off run's three loops beside it).
  The loop's points cost 16.8 to 17.9 ms in this run against 14.4 to 15.2
  ms in the run of 379b50e (bypass on, morning) and 16.1 to 17.0 ms in the
  development runs that turned the bypass off. The previous landing run,
  of 7c31578, took 87.5 minutes; the one of 379b50e 123.4 minutes with
  three development loop runs beside it. The kit's HSPICE-compatibility
  mode (ngbehavior=hsa, in which signoff runs every deck) costs the loop
  deck about 50 % a point: the 20 ns piece took 109 to 115 s with it and
  72 to 77 s without it, four runs side by side, the same iterations.
- This run has no room under CI's 120 minutes. The commit after it,
  8e22d97, starts the benches' ngspice runs with glibc's malloc serving
  blocks of 2 kB and up by mmap (`model/spice_run.py`): the cause of the
  HSPICE-compatibility mode's cost is where memory comes from (ngspice
  copies each kit transistor's subcircuit with all its binned model cards
  and frees the bins that do not fit; the simulator's structures then
  fill the holes, spread over some 330 MB), and with the tunable the 20 ns
  piece of the loop deck took 34.6 to 37.2 s of analysis against 56.4 to
  79.0 s, its record byte-identical, the same iterations (a development
  experiment, paired runs). signoff's own deck benches (osc, quad, the
  pump bench) run without it. A whole `.ci/run` of 8e22d97 (clean clone,
  empty HOME, 8 cores) started at 16:46:56; its tests passed (pytest 477),
  signoff started at 16:51:51, the loop at slow at 16:59:12 and at fast at
  17:02:32, their closed loops at 17:03:25 / 17:06:57 / 17:09:05; at
  17:59 the closed loops at typical and fast ended: 271,338 points at
  12.31 ms a point and 245,080 at 12.25 (17.56 and 17.94 in the run of
  8e66731), the loop benches 3929 and 3351 s (5527 and 4903), and every
  loop figure the same to the printed digit (phase error 61.82 and 57.28
  ps, settle_err 7.89 and 1.98 %, spur −84.93 and −83.54 dBc); at slow
  292,289 points at 11.53 ms a point, the bench 3761 s. Its spec check of
  `slorq.toml` took 4310 s (6057 s on 8e66731), 30 of 31 items met (the
  one failure pending), and `cp.toml` ended SIGNOFF PASS (spec 2194 s).
  Its faults took 510 s, all three caught; the whole run 85.3 minutes,
  rc 0.
- One corner's loop is not within the 20-minute aim on one core, and the
  whole run is not within 30 minutes (docs/failures/loop-run-time.md): a
  machine of 2 cores would run the three corners' loops one after the
  other on each core and would not end within 120 minutes.
- Faults: in the sign-off run of 8e66731 signoff's fault check caught all
  three of `slorq.toml` (swap_up_dn by lock_typical: locked = 0 at
  typical; cp_msb_leg_half_bandwidth, the copy's layout rebuilt, by
  loop_bandwidth_low: 1.199 MHz at slow, two of three corners below 1.5;
  logic_band_search_direction by logic_bench: 47 failures) and the layout
  fault of `cp.toml`. Earlier, by hand in
  a copy with the MSB-leg patch applied, LVS matched (`signoff run
  signoff/cp.toml --only lvs,drc`) and the model bench at slow gave bw_min
  1.199 MHz (row ≥ 1.5; 1.595 without it), pm_min 57.8 deg.
- Not run: the mismatch run of the pump; the noise budget at typical and
  fast; cp_pulse at typical and slow on the drawn pump; `make loop-range`.
- The logic's waits (sequencer header): bias 12 cycles of the ÷2 clock,
  oscillator 16, divider 2, pump 13 with cal_hold, 8 after each band
  change; the feedback's first period after rst_div rises is not counted
  (docs/failures/loop-divider-first-period.md); lock_smp is low when the
  phase error is inside the window.
