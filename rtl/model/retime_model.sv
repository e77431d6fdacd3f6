// retime_model: real-number model of the lock detector's retiming flop
// (analog/retime.spice).
//
// d is the PFD's updn, ck the reference, q is lock_smp. On each rising
// edge of ck, q takes (RETIME_TCQ_S later, bench retime q_tcq_ps):
//   1 if the last updn pulse that has ended was wider than the window,
//     i.e. its phase error |e| = width - PFD_RESET_S reached
//     RETIME_WINDOW_S (bench retime: window_pos_ps, window_neg_ps), or
//   1 if updn is high at that edge and has been high for longer than
//     RETIME_WINDOW_S + PFD_RESET_S (the transistor flop's delay line: a
//     pulse that does not end, as with a frequency error or a stopped
//     feedback),
//   0 otherwise: the last cycle's phase error was inside the window.
// q = 0 means "inside the window"; it holds until the next rising edge.
`timescale 1ns/1fs
// Lint (Verilator -Wall): a behavioural model, not synthesised; its event
// processes use blocking assignments, initialised variables, inputs read
// both in edge and level processes, and delays computed at run time, on
// purpose.
/* verilator lint_off BLKSEQ */
`include "slorq_params.svh"

module retime_model (
  input  logic d,       // updn from the PFD
  input  logic ck,      // reference
  output logic q        // lock_smp
);
  import slorq_params::*;

  real  t_rise_ns;      // time updn last rose [ns]
  logic last_long;      // the last ended pulse was outside the window
  logic v;

  initial begin
    q = 1'b0;
    last_long = 1'b0;
    t_rise_ns = 0.0;
  end

  always @(posedge d) t_rise_ns = $realtime;

  always @(negedge d)
    last_long = (($realtime - t_rise_ns) * 1e-9 - PFD_RESET_S >= RETIME_WINDOW_S);

  always @(posedge ck) begin
    v = last_long |
        (d & (($realtime - t_rise_ns) * 1e-9 >= RETIME_WINDOW_S + PFD_RESET_S));
    q <= #(RETIME_TCQ_S * 1e9) v;
  end
endmodule
/* verilator lint_on BLKSEQ */
