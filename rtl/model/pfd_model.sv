// pfd_model: real-number model of the Slorq phase-frequency detector
// (analog/pfd.spice).
//
// Tri-state PFD of two flops with their data tied high: the reference's
// rising edge sets up, the feedback's rising edge sets dn. When both are
// high, the reset (rst) rises PFD_RESET_S later and clears both; rst falls
// as soon as both are low. A clock edge that arrives while rst is high is
// lost, as in the TSPC flops, whose precharge node rst holds low. In lock
// (zero phase error) UP and DN are both high for PFD_RESET_S (bench pfd,
// reset_pulse_ps); for a phase error e the leading output is high for
// |e| + PFD_RESET_S. updn = up or dn, for the lock detector.
// The flops' clock-to-output delay (about 160 ps on transistors) is the
// same on both sides and is left out: it moves no phase difference.
`timescale 1ns/1fs
// Lint (Verilator -Wall): a behavioural model, not synthesised; its event
// processes use blocking assignments, initialised variables, inputs read
// both in edge and level processes, and delays computed at run time, on
// purpose.
/* verilator lint_off BLKSEQ */
`include "slorq_params.svh"

module pfd_model (
  input  logic \ref ,   // reference
  input  logic fb,      // feedback
  output logic up,
  output logic dn,
  output logic updn
);
  import slorq_params::*;

  logic rst;
  wire  both = up & dn;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    rst = 1'b0;
  end

  always @(posedge \ref or posedge rst)
    if (rst) up <= 1'b0;
    else     up <= 1'b1;

  always @(posedge fb or posedge rst)
    if (rst) dn <= 1'b0;
    else     dn <= 1'b1;

  // reset through the delay: both high for PFD_RESET_S, then both cleared
  always @(posedge both) begin
    #(PFD_RESET_S * 1e9);
    rst = 1'b1;
    wait (both == 1'b0);
    rst = 1'b0;
  end

  assign updn = up | dn;
endmodule
/* verilator lint_on BLKSEQ */
