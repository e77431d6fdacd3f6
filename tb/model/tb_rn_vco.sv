// tb_rn_vco: known answers of vco_model and div32_model with the parameters
// of tests/cases/rn/params_known.json (band b: 3.95 / 4.00 / 4.10 GHz less
// b x 20 MHz at 0.4 / 0.9 / 1.4 V; settling time constant 100 ns; the
// oscillator starts 1 % low; 80 % of a vtune step at once, the rest with
// 100 ns). Frequencies are measured on ck_div4 (4 oscillator cycles a
// period).
`timescale 1ns/1fs

module tb_rn_vco;
  `include "rn_check.svh"

  logic en = 1'b0;
  logic [3:0] band = 4'd0;
  real vtune = 0.9;
  logic osc, fb, rst_n = 1'b0;   // osc: ck_div4
  real fosc_hz;

  vco_model   u_vco (.en(en), .band(band), .vtune(vtune), .ck_div4(osc), .fosc_hz(fosc_hz));
  div32_model u_div (.ck_div4(osc), .rst_n(rst_n), .fb(fb));

  // rising edges of osc and fb
  real t_osc [$];
  real t_fb [$];
  always @(posedge osc) t_osc.push_back($realtime);
  always @(posedge fb) t_fb.push_back($realtime);

  // mean frequency [Hz] over the osc rising edges in [t1, t2] ns
  function automatic real f_meas(input real t1, input real t2);
    int i0, i1;
    i0 = -1; i1 = -1;
    foreach (t_osc[k]) begin
      if (t_osc[k] >= t1 && i0 < 0) i0 = k;
      if (t_osc[k] <= t2) i1 = k;
    end
    if (i0 < 0 || i1 <= i0) return 0.0;
    return 4.0 * (i1 - i0) / ((t_osc[i1] - t_osc[i0]) * 1e-9);
  endfunction

  // the mean of f_end + df exp(-(t - t0) / tau) over the same edges that
  // f_meas(t1, t2) uses (tau in ns)
  function automatic real f_mean_exp(input real t1, input real t2, input real t0,
                                     input real f_end, input real df, input real tau = 100.0);
    real a, b;
    a = -1.0; b = -1.0;
    foreach (t_osc[k]) begin
      if (t_osc[k] >= t1 && a < 0.0) a = t_osc[k];
      if (t_osc[k] <= t2) b = t_osc[k];
    end
    return f_end + df * tau / (b - a) * ($exp(-(a - t0) / tau) - $exp(-(b - t0) / tau));
  endfunction

  real t0, f, tf1;
  int n0;
  initial begin
    #10;
    // en low: no oscillation
    rn_chk("en_low_edges", t_osc.size(), 0, 0);
    rn_chk("en_low_fosc", fosc_hz, 0.0, 0.0);

    // start-up: 1 % low, settling with tau = 100 ns: the mean frequency
    // over the edges of 95..105 ns is that of 4.0 GHz (1 - 0.01 exp(-t/tau))
    // over the same span (about 4.0 GHz (1 - 0.01 exp(-1))), within 0.02 MHz
    en = 1'b1;
    t0 = $realtime;
    #(200);
    f = f_meas(t0 + 95.0, t0 + 105.0);
    rn_chk("start_f_at_tau_hz", f, f_mean_exp(t0 + 95.0, t0 + 105.0, t0, 4.0e9, -0.04e9),
           5e3);
    #(3000);
    // settled, band 0 at the table point 0.9 V
    t0 = $realtime;
    #(250);
    rn_chk("b0_0v9_hz", f_meas(t0, t0 + 250.0), 4.0e9, 100.0);
    // a vtune step 0.9 -> 1.15 V (200 MHz/V): 80 % at once, the rest with
    // 100 ns: over 95..105 ns, 4.05 GHz - 10 MHz exp(-1)
    vtune = 1.15; t0 = $realtime; #(200);
    rn_chk("pz_step_at_tau_hz", f_meas(t0 + 95.0, t0 + 105.0),
           f_mean_exp(t0 + 95.0, t0 + 105.0, t0, 4.05e9, -10e6), 5e3);
    rn_chk("pz_step_at_once_hz", f_meas(t0 + 0.5, t0 + 2.5), 4.04e9, 0.3e6);
    #(3000);
    t0 = $realtime; #(250);
    rn_chk("b0_1v15_hz", f_meas(t0, t0 + 250.0), 4.05e9, 100.0);
    // between points below: 0.65 V (100 MHz/V)
    vtune = 0.65; #(3000); t0 = $realtime; #(250);
    rn_chk("b0_0v65_hz", f_meas(t0, t0 + 250.0), 3.975e9, 100.0);
    // beyond the table: the end segment extended
    vtune = 1.6; #(3000); t0 = $realtime; #(250);
    rn_chk("b0_1v6_hz", f_meas(t0, t0 + 250.0), 4.14e9, 100.0);
    rn_chk("fosc_hz_port", fosc_hz, 4.14e9, 100.0);

    // band change 0 -> 5 at 0.9 V: from 4.00 to 3.90 GHz, within 1e-4 of
    // 3.9 GHz at settle_s: tau = settle_s / ln(0.1 GHz / 0.39 MHz) = 83.0 ns
    vtune = 0.9; #(3000);
    band = 4'd5; t0 = $realtime;
    #(200);
    rn_chk("band5_at_tau_hz", f_meas(t0 + 95.0, t0 + 105.0),
           f_mean_exp(t0 + 95.0, t0 + 105.0, t0, 3.9e9, 0.1e9,
                      460.517018598809 / $ln(0.1e9 / (1e-4 * 3.9e9))), 5e3);
    #(3000);
    t0 = $realtime; #(250);
    rn_chk("band5_0v9_hz", f_meas(t0, t0 + 250.0), 3.9e9, 100.0);

    // divider: held low in reset; after release fb's period is 32 cycles
    rn_chk("rst_fb_edges", t_fb.size(), 0, 0);
    rn_chk("rst_fb_low", fb, 0, 0);
    n0 = t_osc.size();
    rst_n = 1'b1;
    #(100);
    rn_chk("fb_period_ns", (t_fb[t_fb.size()-1] - t_fb[1]) / (t_fb.size() - 2),
           32.0 / 3.9, 1e-6);
    // first fb edge: the 4th rising edge of ck_div4 after the release
    tf1 = t_fb[0];
    f = 0;
    foreach (t_osc[k]) if (k >= n0 && t_osc[k] <= tf1 + 1e-6) f = f + 1;
    rn_chk("fb_first_edge_ck_div4_edges", f, 4, 0);
    // en low again: no edges
    en = 1'b0; #(1);
    n0 = t_osc.size();
    #(50);
    rn_chk("en_off_edges", t_osc.size() - n0, 0, 0);
    rn_done();
  end
endmodule
