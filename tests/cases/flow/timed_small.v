// Typed in for tests/test_flow_bench.py: a routed block's netlist as
// OpenROAD's write_verilog gives it, with an antenna diode kept.
module pll_ctrl (clk,
    fb,
    q);
 input clk;
 input fb;
 output q;

 wire _01_;
 wire \u_ssc.acc[0] ;

 sky130_fd_sc_hd__dfrtp_1 \u_ssc.u_prof.acc[0]$_DFF_PN0_  (.D(_01_),
    .Q(\u_ssc.acc[0] ),
    .RESET_B(clk),
    .CLK(fb));
 sky130_fd_sc_hd__inv_2 _1234_ (.A(\u_ssc.acc[0] ),
    .Y(_01_));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_fb (.A(fb),
    .X(q));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(fb));
endmodule
