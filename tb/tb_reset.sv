// tb_reset: reset test of the Slorq logic (pll_ctrl alone) in Icarus.
//
// Every output bit of pll_ctrl is looked at (ph_adv, ph_n 3, band 4, icp
// 4, cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail, pclk,
// prdata 32, pready, pslverr: 54 bits) at each of these points, and a bit that is x or
// z at any of them counts once in unknown_bits:
//   1. rst_n asserted with the reference stopped (no clock edge yet): only
//      an asynchronous reset can make the outputs known here
//   2. after 20 reference cycles in reset
//   3. 2, 10 and 40 logic cycles after rst_n is released (the clock domain's
//      reset_sync releases on its second edge), with the APB idle
//   4. after an APB read of each register (prdata driven by a read), and
//      after the spread-spectrum mode is turned on (ssc.en written, so that
//      the modulator's fb domain runs once the divider is released), 60
//      logic cycles into the power-up
//   5. rst_n asserted again mid-way through the power-up (enable written),
//      checked 1 ns later and after 10 reference cycles
// The analog's outputs are driven known: fb a 125 MHz clock, lock_smp high.
// Prints unknown_bits and bits_checked, and `# bit NAME[i] unknown at POINT`
// for each bit it counts.
`timescale 1ns/1ps

module tb_reset;
  logic        clk_ref = 1'b0;
  logic        run_ref = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, pclk;
  logic        fb = 1'b0, lock_smp = 1'b1;
  logic [3:0]  band, icp;
  logic        cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail;
  logic        ph_adv;
  logic [2:0]  ph_n;

  always #4 if (run_ref) clk_ref = ~clk_ref;
  always #4.1 fb = ~fb;

  pll_ctrl u_ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .pclk(pclk),
    .fb(fb), .lock_smp(lock_smp),
    .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco),
    .en_cp(en_cp), .rst_div(rst_div), .ph_adv(ph_adv), .ph_n(ph_n), .locked(locked), .cal_fail(cal_fail)
  );

  localparam int NB = 54;
  logic [NB-1:0] outs;
  logic [NB-1:0] bad = '0;
  assign outs = {ph_adv, ph_n, band, icp, cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail, pclk,
                 prdata, pready, pslverr};

  function automatic string bit_name(input int i);
    // i counts from the LSB of outs
    if (i == 0) return "pslverr";
    if (i == 1) return "pready";
    if (i < 34) return $sformatf("prdata[%0d]", i - 2);
    case (i)
      34: return "pclk";  35: return "cal_fail"; 36: return "locked"; 37: return "rst_div";
      38: return "en_cp"; 39: return "en_vco";  40: return "en_bias"; 41: return "cal_hold";
      53: return "ph_adv";
      default: return (i < 46) ? $sformatf("icp[%0d]", i - 42) :
                      (i < 50) ? $sformatf("band[%0d]", i - 46) : $sformatf("ph_n[%0d]", i - 50);
    endcase
  endfunction

  task automatic look(input string where);
    for (int i = 0; i < NB; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!bad[i]) $display("# bit %s unknown at %s", bit_name(i), where);
        bad[i] = 1'b1;
      end
  endtask

  task automatic apb_read(input logic [7:0] a);
    @(posedge pclk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge pclk); #1;
    penable = 1'b1;
    @(posedge pclk); #1;
    look($sformatf("a read of 0x%02h", a));
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(posedge pclk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge pclk); #1;
    penable = 1'b1;
    @(posedge pclk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  int n_total;
  initial begin
    #3 rst_n = 1'b0;                 // from x: an edge for the asynchronous resets
    #1 look("reset, no clock edge yet");
    run_ref = 1'b1;
    repeat (40) @(posedge clk_ref or negedge clk_ref);
    look("20 reference cycles in reset");
    rst_n = 1'b1;
    repeat (2) @(posedge pclk); #1 look("2 logic cycles after release");
    repeat (8) @(posedge pclk); #1 look("10 logic cycles after release");
    repeat (30) @(posedge pclk); #1 look("40 logic cycles after release");
    apb_read(8'h00); apb_read(8'h04); apb_read(8'h08); apb_read(8'h0C);
    apb_read(8'h10); apb_read(8'h14); apb_read(8'h18); apb_read(8'h1C); apb_read(8'h40);
    apb_write(8'h18, 32'h0F80_00A1);  // ssc.en, depth 10, period 3968
    apb_write(8'h00, 32'h1);         // power-up under way
    repeat (60) @(posedge pclk);    // the divider released at 30: the modulator's domain runs
    look("power-up with the spread on, 60 logic cycles");
    rst_n = 1'b0;
    #1 look("reset during the power-up, 1 ns");
    repeat (20) @(posedge clk_ref or negedge clk_ref);
    look("reset during the power-up, 10 reference cycles");
    n_total = 0;
    for (int i = 0; i < NB; i++) if (bad[i]) n_total++;
    $display("unknown_bits = %0d", n_total);
    $display("bits_checked = %0d", NB);
    $finish;
  end

  initial begin
    #100_000;
    $display("# time bound reached");
    $display("unknown_bits = %0d", NB);
    $display("bits_checked = 0");
    $finish;
  end
endmodule
