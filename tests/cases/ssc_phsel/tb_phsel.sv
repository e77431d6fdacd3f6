// Known-answer bench of vco_model's phase-switching stage (tests/test_rn_params.py):
// the oscillator at 4.0 GHz (tests/cases/rn/params_known.json, band 0 at
// 0.9 V), div32_model on ck_div4, and the stage's request set 0.5 ns after
// each rising edge of fb (the logic now presents it after fb's falling
// edge; the stage reads it at slot 3 either way). Requests (at fb edge m,
// for the period from edge m to m + 1): 10 retard 1, 11 retard 2, 12
// advance 3, 13 advance 1, 14 retard 4 (a whole turn), every other edge 0.
// Prints each period from edge 8 to 17 (`p<m> <ns>`), and the intervals
// between successive rising edges of ck_div4 in period 10 (`s<k> <ns>`, k
// = 1..8 the interval that ends on the k-th rising edge after fb's).
`timescale 1ns/1fs
module tb_phsel;
  logic en = 1'b0, rst_n = 1'b0, fb, ck;
  logic [3:0] band = 4'd0;
  real vtune = 0.9, fosc;
  logic ph_adv = 1'b0;
  logic [2:0] ph_n = 3'd0;
  vco_model u_vco (.en(en), .band(band), .vtune(vtune), .ck_div4(ck), .fosc_hz(fosc),
                   .fb(fb), .ph_adv(ph_adv), .ph_n(ph_n));
  div32_model u_div (.ck_div4(ck), .rst_n(rst_n), .fb(fb));

  real t_fb [0:31];
  real t_ck [0:15];
  int  m = 0, n_ck = 0;
  bit  in10 = 1'b0;
  always @(posedge fb) begin
    if (m < 32) t_fb[m] = $realtime;
    in10 = (m == 10);
    if (m == 10) begin     // fb rises on rising edge 0 of ck_div4 (already past here)
      t_ck[0] = $realtime;
      n_ck = 1;
    end
    m++;
    #0.5;
    case (m - 1)
      10: begin ph_adv = 1'b0; ph_n = 3'd1; end
      11: begin ph_adv = 1'b0; ph_n = 3'd2; end
      12: begin ph_adv = 1'b1; ph_n = 3'd3; end
      13: begin ph_adv = 1'b1; ph_n = 3'd1; end
      14: begin ph_adv = 1'b0; ph_n = 3'd4; end
      default: begin ph_adv = 1'b0; ph_n = 3'd0; end
    endcase
  end
  always @(posedge ck) if (in10 && n_ck < 16) begin
    t_ck[n_ck] = $realtime;
    n_ck++;
  end

  initial begin
    en = 1'b1;
    #3000;          // the start-up offset settles (100 ns time constant)
    rst_n = 1'b1;
    wait (m == 19);
    for (int i = 8; i < 18; i++) $display("p%0d %.6f", i, t_fb[i + 1] - t_fb[i]);
    for (int k = 1; k <= 8; k++) $display("s%0d %.6f", k, t_ck[k] - t_ck[k - 1]);
    $display("acc %0d", u_vco.ph_acc);
    $finish;
  end
endmodule
