// bias_model: real-number model of the Slorq bias block (analog/bias.spice).
//
// The resistor-referenced bias has one dominant pole (vbp, about 14 pF of
// gates) and a start-up circuit; its outputs reach their values
// BIAS_STARTUP_S after en rises (bench bias, startup_ns) and are off while
// en is low. The model gives one flag, ok: high from BIAS_STARTUP_S after
// en rises until en falls. The blocks fed by the bias (oscillator, pump)
// run only while ok is high.
`timescale 1ns/1fs
`include "slorq_params.svh"

module bias_model (
  input  logic en,      // en_bias
  output logic ok       // the bias currents are up
);
  import slorq_params::*;

  initial begin
    ok = 1'b0;
    forever begin
      ok = 1'b0;
      wait (en === 1'b1);
      fork
        #(BIAS_STARTUP_S * 1e9);
        wait (en !== 1'b1);
      join_any
      disable fork;
      if (en === 1'b1) begin
        ok = 1'b1;
        wait (en !== 1'b1);
      end
    end
  end
endmodule
