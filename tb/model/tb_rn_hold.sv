// tb_rn_hold: the pump's hold through pll_analog_model, from a discharged
// filter (tests/cases/rn/params_known.json: hold at 0.9 V, 500 uA at most,
// 1 mS below that; 22 pF in all; bias 50 ns, pump 100 ns after en_cp).
// From 0 V the hold slews at 500 uA and then settles; the slowest part is
// C1 charging through R1 from the held pump node, with (R1 + 1/1 mS) C1 =
// 220 ns: after 6 us (27 of those) every node is at 0.9 V within 1 uV. The run must also get there
// at all: a zero-delay loop between the hold and the filter would hang it.
`timescale 1ns/1fs

module tb_rn_hold;
  `include "rn_check.svh"

  logic \ref = 1'b0;
  logic fb, lock_smp;
  logic en_cp = 1'b0;
  real vtune, fosc_hz;

  pll_analog_model #(.VT0(0.0), .CHECK_VTUNE(1)) u_ana (
    .\ref (\ref ), .fb(fb), .lock_smp(lock_smp), .band(4'd8), .icp(4'd8),
    .cal_hold(1'b1), .en_bias(1'b1), .en_vco(1'b1), .en_cp(en_cp), .rst_div(1'b1),
    .vtune(vtune), .fosc_hz(fosc_hz));

  initial forever begin
    #4.0 \ref = 1'b1;
    #4.0 \ref = 1'b0;
  end

  initial begin
    #(200);
    en_cp = 1'b1;
    #(99);
    rn_chk("hold_before_pump_biased_v", vtune, 0.0, 0.0);
    #(6000);
    rn_chk("hold_vtune_v", vtune, 0.9, 1e-6);
    rn_chk("hold_vin_v", u_ana.v_cp, 0.9, 1e-6);
    rn_chk("hold_err", u_ana.n_err, 0, 0);
    // band 8 at the hold voltage: 3.84 GHz (3.95 - 8 x 20 MHz + 0.5 x 100 MHz)
    rn_chk("hold_fosc_hz", fosc_hz, 3.84e9, 100.0);
    rn_done();
  end
endmodule
