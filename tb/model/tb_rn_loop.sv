// tb_rn_loop: closed-loop run of pll_analog_model without the logic.
//
// Fixed band and pump code, a 125 MHz reference, the loop filter preset to
// VT0 (where the band runs at 32 x 125 MHz), the enables high from time 0,
// cal_hold low, the divider held in reset (rst_div low) until T_REL_NS,
// after the bias and the pump are up, so that its first feedback edge comes
// near a reference edge. The loop settles from its preset until T_STEP_NS;
// then the reference is delayed by STEP_NS (a tenth of a period: the
// feedback leads it by STEP_NS) and the run goes on to T_STOP_NS.
// Printed (tb/model/rn_step.py reads them):
//   ref <n> <t_ns> <vtune_v> <fosc_hz> <lock_smp>   each reference rising edge
//   fb <t_ns>                                        each feedback rising edge
//   step_at_ns = <t>                                 the delayed reference edge
//   n_err = <n>, n_warn = <n>                        the model's assertions
`timescale 1ns/1fs

module tb_rn_loop;
  parameter int  BAND = 7;
  parameter int  ICP = 8;
  parameter real VT0 = 1.0236;
  parameter real FREF_MHZ = 125.0;
  parameter real STEP_NS = 0.8;
  parameter real T_STEP_NS = 4000.0;
  parameter real T_STOP_NS = 8000.0;
  parameter real TICK_S = 200e-12;
  parameter real T_REL_NS = 105.2;

  logic \ref = 1'b0;
  logic fb, lock_smp;
  real  vtune, fosc_hz;
  logic [3:0] band = BAND[3:0];
  logic [3:0] icp = ICP[3:0];
  logic rst_div = 1'b0;
  initial #(T_REL_NS) rst_div = 1'b1;

  pll_analog_model #(.VT0(VT0), .TICK_S(TICK_S)) u_ana (
    .\ref (\ref ), .fb(fb), .lock_smp(lock_smp), .band(band), .icp(icp),
    .cal_hold(1'b0), .en_bias(1'b1), .en_vco(1'b1), .en_cp(1'b1), .rst_div(rst_div),
    .vtune(vtune), .fosc_hz(fosc_hz));

  real half_ns;
  bit  stepped = 1'b0;
  initial begin
    half_ns = 500.0 / FREF_MHZ;
    forever begin
      #(half_ns) \ref = 1'b1;
      #(half_ns) \ref = 1'b0;
      if (!stepped && $realtime >= T_STEP_NS) begin
        stepped = 1'b1;
        #(STEP_NS);
        $display("step_at_ns = %.6f", $realtime + half_ns);
      end
    end
  end

  int n = 0;
  always @(posedge \ref ) begin
    $display("ref %0d %.6f %.9f %.1f %0d", n, $realtime, vtune, fosc_hz, lock_smp);
    n++;
  end
  always @(posedge fb) $display("fb %.6f", $realtime);

  initial begin
    #(T_STOP_NS);
    $display("n_err = %0d", u_ana.n_err);
    $display("n_warn = %0d", u_ana.n_warn);
    $finish;
  end
endmodule
