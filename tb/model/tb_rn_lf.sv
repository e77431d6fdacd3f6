// tb_rn_lf: known answers of lf_model with tests/cases/rn/params_known.json
// (R1 10 kohm, C1 20 pF, C2 1 pF, R3 5 kohm, C3 0.5 pF + 0.5 pF load).
//
// Step: 100 uA into the discharged filter from t0. The expected vtune
// values are 100 uA times the step response of Zf(s) = Vout/Iin of
// model/loop.py (zf_poly), computed with scipy.signal.step on a 1 ps grid:
//   1 ns 8.509105 mV, 2 ns 29.253449 mV, 5 ns 122.449040 mV,
//   10 ns 288.661158 mV, 20 ns 548.062012 mV, 50 ns 950.052069 mV,
//   200 ns 1.713783196 V;
// the final slope of every node is I / (C1 + C2 + C3 + CL) = 4.545 V/us.
// Charge: a 1 ns pulse of 100 uA leaves every node at 100 fC / 22 pF
// (within 10 nV: the model stops ticking once its nodes agree within 1 nV).
`timescale 1ns/1fs

module tb_rn_lf;
  `include "rn_check.svh"

  real i_in = 0.0;
  real v_in, vtune, vtune_avg;
  lf_model #(.TICK_S(200e-12), .V0(0.0)) u_lf (.i_in(i_in), .v_in(v_in), .vtune(vtune),
                                              .vtune_avg(vtune_avg));

  real t0, v1;
  initial begin
    #10;
    rn_chk("rest_vtune", vtune, 0.0, 0.0);
    i_in = 100e-6;
    t0 = $realtime;
    // sample just after the tick at t0 + t (ticks every 200 ps from t0)
    #(1.0 + 0.001);   rn_chk("step_1ns_v",   vtune, 0.008509104724809103, 2e-6);
    #(1.0);           rn_chk("step_2ns_v",   vtune, 0.029253449005465223, 2e-6);
    #(3.0);           rn_chk("step_5ns_v",   vtune, 0.12244904012451016, 2e-6);
    #(5.0);           rn_chk("step_10ns_v",  vtune, 0.2886611579681679, 2e-6);
    #(10.0);          rn_chk("step_20ns_v",  vtune, 0.5480620123950632, 2e-6);
    #(30.0);          rn_chk("step_50ns_v",  vtune, 0.9500520690750975, 2e-6);
    #(150.0);         rn_chk("step_200ns_v", vtune, 1.713783195815706, 2e-6);
    v1 = vtune;
    #(10.0);
    rn_chk("slope_v_per_us", (vtune - v1) / 10e-3, 100e-6 / 22e-12 * 1e-6, 0.01);
    // the mean over the coming tick leads vtune by about slope x tick / 2
    rn_chk("avg_lead_v", vtune_avg - vtune, 100e-6 / 22e-12 * 100e-12, 5e-6);

    // charge: preset to 0, a 1 ns pulse, then rest
    i_in = 0.0;
    #(1);
    u_lf.preset(0.0);
    rn_chk("preset_v", vtune, 0.0, 0.0);
    #(1);
    i_in = 100e-6;
    #(1);
    i_in = 0.0;
    #(3000);
    rn_chk("charge_vtune_v", vtune, 100e-15 / 22e-12, 1e-8);
    rn_chk("charge_vin_v", v_in, 100e-15 / 22e-12, 1e-8);
    // negative current: -50 uA for 2 ns from the same point
    i_in = -50e-6;
    #(2);
    i_in = 0.0;
    #(3000);
    rn_chk("charge_neg_v", vtune, 0.0, 1e-8);
    u_lf.preset(0.9);
    #(0.001);
    rn_chk("preset_0v9", vtune, 0.9, 0.0);
    rn_done();
  end
endmodule
