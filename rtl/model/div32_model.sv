// div32_model: real-number model of the feedback divider chain of Slorq
// (analog/div2_cml.spice twice, analog/cml2cmos.spice, analog/div8_tspc.spice
// as wired in analog/pll_analog.spice).
//
// The two CML divide-by-2 stages (the quadrature divider's I output and
// the second div2_cml, buffered by cml2cmos) have no reset and run free:
// vco_model gives their output, ck_div4 (1.0 GHz), from the oscillator's
// phase. This model is the TSPC divide-by-8: three divide-by-2 stages, each
// toggling on the rising edge of the one before (t1 on ck_div4, t2 on t1,
// t3 on t2), and fb = not t3 (the output inverter). rst_n low (rst_div,
// active low; the TSPC stages' rstb) holds every stage high, so fb is held
// low; after rst_n rises, fb rises on the 4th rising edge of ck_div4 and
// then has a period of 8 of them, 32 oscillator cycles.
// The chain's propagation delay (a fixed delay of the feedback) is left
// out: it moves no frequency and only a constant phase of the oscillator.
`timescale 1ns/1fs
// Lint (Verilator -Wall): a behavioural model, not synthesised; its event
// processes use blocking assignments, initialised variables, inputs read
// both in edge and level processes, and delays computed at run time, on
// purpose.
/* verilator lint_off PROCASSINIT */

module div32_model (
  input  logic ck_div4, // oscillator / 4, from vco_model
  input  logic rst_n,   // rst_div, active low
  output logic fb
);
  logic t1 = 1'b1, t2 = 1'b1, t3 = 1'b1;

  always @(posedge ck_div4 or negedge rst_n)
    if (!rst_n) t1 <= 1'b1;
    else        t1 <= ~t1;
  always @(posedge t1 or negedge rst_n)
    if (!rst_n) t2 <= 1'b1;
    else        t2 <= ~t2;
  always @(posedge t2 or negedge rst_n)
    if (!rst_n) t3 <= 1'b1;
    else        t3 <= ~t3;

  assign fb = ~t3;
endmodule
/* verilator lint_on PROCASSINIT */
