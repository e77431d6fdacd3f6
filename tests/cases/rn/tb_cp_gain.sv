// Known-answer bench of cp_model's gain on a moving output (tests/test_rn_params.py):
// code 12, the output at 0.65 V, then at 1.2 V; UP alone, DN alone, both.
`timescale 1ns/1fs
module tb_cp_gain;
  logic up = 0, dn = 0, cal_hold = 0, en = 0;
  logic [3:0] icp = 4'd12;
  real v_out = 0.65, i_out;
  logic biased;
  cp_model u_cp (.up(up), .dn(dn), .icp(icp), .cal_hold(cal_hold), .en(en), .v_out(v_out),
                 .i_out(i_out), .biased(biased));
  initial begin
    en = 1;
    wait (biased === 1'b1);
    #1 up = 1; #1 $display("up065 %.9e", i_out);
    up = 0; dn = 1; #1 $display("dn065 %.9e", i_out);
    up = 1; #1 $display("both065 %.9e", i_out);
    up = 0; dn = 0; v_out = 1.2;
    #1 up = 1; #1 $display("up120 %.9e", i_out);
    up = 0; dn = 1; #1 $display("dn120 %.9e", i_out);
    $finish;
  end
endmodule
