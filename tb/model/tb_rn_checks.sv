// tb_rn_checks: the assertions of pll_analog_model fire, and only when
// they should (tests/cases/rn/params_known.json). Two models on the same
// inputs: u_chk with every check, u_off with CHECK_REF_RANGE = 0.
`timescale 1ns/1fs

module tb_rn_checks;
  `include "rn_check.svh"

  logic \ref = 1'b0;
  logic [3:0] band = 4'd3, icp = 4'd8;
  logic cal_hold = 1'b1, en_bias = 1'b0, en_vco = 1'b0, en_cp = 1'b0, rst_div = 1'b0;
  logic fb1, fb2, ls1, ls2;
  real vt1, vt2, f1, f2, half_ns = 4.0;

  pll_analog_model #(.VT0(0.9)) u_chk (.\ref (\ref ), .fb(fb1), .lock_smp(ls1), .band(band),
    .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp),
    .rst_div(rst_div), .vtune(vt1), .fosc_hz(f1));
  pll_analog_model #(.VT0(0.9), .CHECK_REF_RANGE(0)) u_off (.\ref (\ref ), .fb(fb2),
    .lock_smp(ls2), .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias),
    .en_vco(en_vco), .en_cp(en_cp), .rst_div(rst_div), .vtune(vt2), .fosc_hz(f2));

  initial forever begin
    #(half_ns) \ref = 1'b1;
    #(half_ns) \ref = 1'b0;
  end

  initial begin
    // 125 MHz, everything off: no error
    #(400);
    rn_chk("quiet_err", u_chk.n_err, 0, 0);
    // 116 MHz: u_chk reports once, u_off not
    half_ns = 500.0 / 116.0;
    #(1000);
    rn_chk("ref_116_err", u_chk.n_err, 1, 0);
    rn_chk("ref_116_off_err", u_off.n_err, 0, 0);
    half_ns = 500.0 / 125.0;
    #(400);
    // 134 MHz: a second report
    half_ns = 500.0 / 134.0;
    #(1000);
    rn_chk("ref_134_err", u_chk.n_err, 2, 0);
    rn_chk("ref_134_off_err", u_off.n_err, 0, 0);
    half_ns = 500.0 / 125.0;
    #(400);
    // the pump enabled with code 0
    en_bias = 1'b1;
    #(100);
    en_vco = 1'b1;
    icp = 4'd0;
    en_cp = 1'b1;
    #(50);
    rn_chk("icp0_err", u_chk.n_err, 3, 0);
    rn_chk("icp0_off_err", u_off.n_err, 1, 0);
    icp = 4'd8;
    // cal_hold released 50 ns after en_cp: before the pump biased (100 ns)
    en_cp = 1'b0; #(20); en_cp = 1'b1; #(50);
    cal_hold = 1'b0;
    #(1);
    rn_chk("hold_early_err", u_chk.n_err, 4, 0);
    cal_hold = 1'b1;
    #(500);
    // a band change inside a count window
    u_chk.count_window = 1'b1;
    #(10);
    rn_chk("window_late_err", u_chk.n_err, 4, 0);
    band = 4'd4;
    #(10);
    rn_chk("band_in_window_err", u_chk.n_err, 5, 0);
    u_chk.count_window = 1'b0;
    // a count window opened 100 ns after a band change (settle_s 460 ns)
    #(90);
    u_chk.count_window = 1'b1;
    #(1);
    rn_chk("window_early_err", u_chk.n_err, 6, 0);
    u_chk.count_window = 1'b0;
    // the loop closed on a band that cannot reach 4.0 GHz (band 15: 3.65
    // to 3.80 GHz): vtune runs out of the range and stays out (1 us grace)
    band = 4'd15;
    #(600);
    rst_div = 1'b1;
    cal_hold = 1'b0;
    #(2000);
    rn_chk("vtune_range_err", u_chk.n_err, 7, 0);
    rn_chk("band_closed_warn", u_chk.n_warn, 0, 0);
    band = 4'd14;
    #(1);
    rn_chk("band_closed_warn2", u_chk.n_warn, 1, 0);
    // a band that holds 4.0 GHz (band 0 at 0.9 V): the loop locks; then
    // vtune is kicked to 1.6 V: a transient excursion is a warning, not an
    // error
    band = 4'd0;
    #(6000);
    rn_chk("relock_err", u_chk.n_err, 7, 0);
    rn_chk("relock_warn", u_chk.n_warn, 2, 0);   // the rail above was an error, not a warning
    rn_chk("relock_vtune_v", vt1, 0.9, 0.01);
    u_chk.preset_vtune(1.6);
    #(3000);
    rn_chk("kick_err", u_chk.n_err, 7, 0);
    rn_chk("kick_warn", u_chk.n_warn, 3, 0);
    rn_done();
  end
endmodule
