// tb_dsm: the spread-spectrum mode's modulator and profile alone, in Icarus
// (tb/run_dsm.py compiles and runs it, reads what it writes and judges it).
//
// Part 1, ssc_dsm alone on a 125 MHz fb: for each fixed fraction (0,
// 2^-24, 0.32, 0.5, 0.123456789, 1 - 2^-24) the modulator is started from
// its cleared state, its first SKIP outputs are dropped and the next NFIX
// = 2^16 outputs y (ph_adv ? ph_n : -ph_n, sampled at fb's falling edge:
// ssc_dsm's outputs change on the rising edge) are written to
// fix_<name>.txt, one a line, after a first line "frac <word>".
//
// Part 2, ssc_ctrl (the clk domain's configuration, the crossings, the
// profile and the modulator) with clk at 62.5 MHz and fb at 125 MHz from
// an unrelated phase (fb's edges 1.3 ns off clk's: the crossings are
// exercised, not aligned): for each profile case (depth code, period) the
// divider is held (rst_div low), the spread is set, and once st_dsm_on is
// high the divider is released; the sequencer's locked state
// (seq_locked) is held low for HOLD feedback periods, raised for
// 2 P + 2 H + 64 periods, dropped for 64, then ssc_en is cleared and 64
// more are recorded. Every sample (0.5 ns after fb's falling edge:
// ssc_ctrl's outputs ph_adv, ph_n change on that edge, the fraction on the
// rising one) is a line of prof_<name>.txt: "<tag> <t_ns> <frac> <y>", tag H before the profile runs
// (fb's synchronised run low, enable high), R while it runs, S after run
// falls, O while the modulator's enable (u_ssc.dsm_en, fb's domain) is low; frac is the
// modulator's input word (the profile's fraction, 2^-24 units), read
// through the hierarchy; the first line is "case <depth> <period>".
// Part 2 also writes int_off.txt (both modes off: y must stay 0) and
// frac_mode.txt (frac_en with word 0x51EB85: the same format as part 1,
// NFRAC outputs, plus the fraction word seen each sample) and
// reconf.txt (depth changed from 10 to 5 while the spread runs: the
// samples after the logic has taken it, tag as above).
//
// Prints `# ` lines, unknown_samples = N (samples whose y or fraction was
// x or z: each is also written as such and fails the runner's parse) and
// tb_done = 1 at the end; a run that stops early lacks tb_done.
// Bounded by counts: every loop has a fixed length; a wait for st_dsm_on
// is bounded by WAIT_MAX clk cycles (a miss prints tb_timeout = 1).
`timescale 1ns/1ps

module tb_dsm;
  localparam int NFIX  = 65536;
  localparam int NFRAC = 16384;
  localparam int SKIP  = 8;
  localparam int HOLD  = 200;
  localparam int WAIT_MAX = 400;

  // ---------------- part 1: ssc_dsm alone ----------------
  logic        fb1 = 1'b0;
  logic        rst1_n = 1'b0;
  logic        en1 = 1'b0;
  logic [23:0] frac1 = '0;
  logic        adv1;
  logic [2:0]  n1;
  always #4.0 fb1 = ~fb1;

  ssc_dsm u_dsm1 (.clk(fb1), .rst_n(rst1_n), .en(en1), .frac(frac1), .ph_adv(adv1), .ph_n(n1));

  int unknown = 0;
  int fd;

  function automatic int yval(input logic adv, input logic [2:0] n);
    return adv ? int'(n) : -int'(n);
  endfunction

  task automatic fixed_case(input string name, input logic [23:0] w);
    @(posedge fb1); #1;
    en1 = 1'b0;
    repeat (4) @(posedge fb1);
    #1 frac1 = w;
    en1 = 1'b1;
    repeat (SKIP) @(negedge fb1);
    fd = $fopen({"fix_", name, ".txt"}, "w");
    $fdisplay(fd, "frac %0d", w);
    for (int i = 0; i < NFIX; i++) begin
      @(negedge fb1);
      if ((^{adv1, n1}) === 1'bx) begin
        unknown++;
        $fdisplay(fd, "x");
      end else $fdisplay(fd, "%0d", yval(adv1, n1));
    end
    $fclose(fd);
    $display("# fixed case %s: %0d samples", name, NFIX);
  endtask

  // ---------------- part 2: ssc_ctrl ----------------
  logic        clk = 1'b0;
  logic        fb2 = 1'b0;
  logic        rst_n = 1'b0;
  logic        rst_div = 1'b0;
  logic        ssc_en = 1'b0, frac_en = 1'b0, seq_locked = 1'b0;
  logic [3:0]  ssc_depth = 4'd10;
  logic [15:0] ssc_period = 16'd3968;
  logic [23:0] frac_word = '0;
  logic        adv2;
  logic [2:0]  n2;
  logic        st_on, st_run;
  always #8.0 clk = ~clk;
  initial begin
    #1.3;
    forever #4.0 fb2 = ~fb2;
  end

  ssc_ctrl u_ssc (
    .clk(clk), .rst_n(rst_n), .rst_n_async(rst_n), .rst_div(rst_div), .fb(fb2),
    .ssc_en(ssc_en), .ssc_depth(ssc_depth), .ssc_period(ssc_period),
    .frac_en(frac_en), .frac_word(frac_word), .seq_locked(seq_locked),
    .ph_adv(adv2), .ph_n(n2), .st_dsm_on(st_on), .st_ssc_run(st_run)
  );

  logic ran = 1'b0;   // the profile has run in this case (S after it stops)
  task automatic sample2(input int f);
    string tag;
    logic [23:0] w;
    #0.5;   // after the falling edge's flops (ssc_ctrl's outputs) have moved
    w = u_ssc.frac_fb;
    if (!u_ssc.dsm_en)      tag = "O";
    else if (u_ssc.run_fb)  tag = "R";
    else if (ran)           tag = "S";
    else                    tag = "H";
    if (u_ssc.run_fb) ran = 1'b1;
    if ((^{adv2, n2, w}) === 1'bx) begin
      unknown++;
      $fdisplay(f, "%s %.3f x x", tag, $realtime);
    end else $fdisplay(f, "%s %.3f %0d %0d", tag, $realtime, w, yval(adv2, n2));
  endtask

  task automatic wait_on(input logic want);
    int k;
    k = 0;
    while (st_on !== want && k < WAIT_MAX) begin
      @(posedge clk);
      k++;
    end
    if (st_on !== want) begin
      $display("tb_timeout = 1");
      $finish;
    end
  endtask

  task automatic prof_case(input string name, input logic [3:0] depth, input logic [15:0] period);
    int h, nrun, f;
    h = int'(period) / 2;
    nrun = 2 * int'(period) + 2 * h + 64;
    @(posedge clk); #1;
    rst_div = 1'b0;
    ssc_en = 1'b0;
    frac_en = 1'b0;
    seq_locked = 1'b0;
    repeat (8) @(posedge clk);
    #1 ssc_depth = depth;
    ssc_period = period;
    ssc_en = 1'b1;
    wait_on(1'b1);
    @(posedge clk); #1 rst_div = 1'b1;
    ran = 1'b0;
    f = $fopen({"prof_", name, ".txt"}, "w");
    $fdisplay(f, "case %0d %0d", depth, period);
    // hold (search and acquisition): the centre fraction
    for (int i = 0; i < HOLD; i++) begin @(negedge fb2); sample2(f); end
    // lock: the profile runs
    @(posedge clk); #1 seq_locked = 1'b1;
    for (int i = 0; i < nrun + 16; i++) begin @(negedge fb2); sample2(f); end
    // loss of lock: back to the midpoint
    @(posedge clk); #1 seq_locked = 1'b0;
    for (int i = 0; i < 64; i++) begin @(negedge fb2); sample2(f); end
    // the mode off: integer mode
    @(posedge clk); #1 ssc_en = 1'b0;
    for (int i = 0; i < 64; i++) begin @(negedge fb2); sample2(f); end
    $fclose(f);
    $display("# profile case %s: depth code %0d, period %0d", name, depth, period);
  endtask

  initial begin
    // ---- part 1 ----
    #2 rst1_n = 1'b0;
    #20 rst1_n = 1'b1;
    fixed_case("0", 24'd0);
    fixed_case("2em24", 24'd1);
    fixed_case("0p32", 24'h51EB85);
    fixed_case("0p5", 24'h800000);
    fixed_case("0p123456789", 24'h1F9ADD);
    fixed_case("1m2em24", 24'hFFFFFF);

    // ---- part 2 ----
    rst_n = 1'b0;
    #40 rst_n = 1'b1;
    // both modes off, divider running: integer mode
    @(posedge clk); #1 rst_div = 1'b1;
    fd = $fopen("int_off.txt", "w");
    $fdisplay(fd, "case off");
    for (int i = 0; i < 2000; i++) begin @(negedge fb2); sample2(fd); end
    $fclose(fd);
    // fixed-fraction mode through the configuration
    @(posedge clk); #1 rst_div = 1'b0;
    frac_word = 24'h51EB85;
    frac_en = 1'b1;
    wait_on(1'b1);
    @(posedge clk); #1 rst_div = 1'b1;
    repeat (SKIP + 4) @(negedge fb2);
    fd = $fopen("frac_mode.txt", "w");
    $fdisplay(fd, "frac %0d", frac_word);
    for (int i = 0; i < NFRAC; i++) begin @(negedge fb2); sample2(fd); end
    $fclose(fd);
    $display("# fixed-fraction mode: %0d samples", NFRAC);
    @(posedge clk); #1 frac_en = 1'b0;
    wait_on(1'b0);

    prof_case("d10_p3968", 4'd10, 16'd3968);
    prof_case("d5_p3968",  4'd5,  16'd3968);
    prof_case("d10_p4001", 4'd10, 16'd4001);
    prof_case("d5_p4001",  4'd5,  16'd4001);

    // a depth change while the spread runs: the logic stops the modulator,
    // takes the new depth and starts again from the new centre
    @(posedge clk); #1 rst_div = 1'b0;
    ssc_depth = 4'd10;
    ssc_period = 16'd3968;
    ssc_en = 1'b1;
    seq_locked = 1'b1;
    wait_on(1'b1);
    @(posedge clk); #1 rst_div = 1'b1;
    repeat (500) @(negedge fb2);
    @(posedge clk); #1 ssc_depth = 4'd5;
    wait_on(1'b0);
    wait_on(1'b1);
    ran = 1'b0;
    fd = $fopen("reconf.txt", "w");
    $fdisplay(fd, "case 5 3968");
    for (int i = 0; i < 2 * 3968 + 2 * 1984 + 64; i++) begin @(negedge fb2); sample2(fd); end
    $fclose(fd);
    $display("# reconfiguration case: depth 10 to 5 while running");
    ssc_en = 1'b0;

    $display("unknown_samples = %0d", unknown);
    $display("tb_done = 1");
    $finish;
  end
endmodule
