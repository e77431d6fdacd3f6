# logic: band_search's header gave 125 ns of settling where 78 to 82 ns passed

- Seen: band_search's header said SETTLE = 8 clk cycles, "at least 125
  ns", pass between a band change and its count. The logic bench, with
  the model's count_window hook now driven from the search's window (on a
  copy of rtl/ with SETTLE = 8), measured 78.1 ns at 128 MHz and 82.0 ns
  at 122 MHz from the band reaching the oscillator to the first counted
  feedback edge (71.4 ns at its 140 MHz case).
- Cause: the band reaches the oscillator one clk cycle after the search
  sets it (pll_ctrl's band register), and the first accumulation counts
  the feedback edges between the crossing's samples three and two cycles
  before it (two sync2 stages and bin_prev): SETTLE - 3 cycles, not
  SETTLE. The model's count-window assertion would have said so, but no
  bench drove its hook.
- Fix: SETTLE = 10, so 7 clk cycles pass: 109 ns at 128 MHz, 115 ns at
  122 MHz, 2.4 times the oscillator bench's slowest settling to 0.01 %
  after a band change (44.8 ns, settle_b7b8_0p01pct_ns at slow,
  transistors); the header says so. The logic bench drives the hook for
  every test (the model asserts VCO_SETTLE_S and no band change inside a
  count), checks every count against 90 ns and prints the least
  (count_settle_min_ns, 100.0 ns at its 140 MHz case). Cost: 2 clk cycles
  a test, about 0.16 us a search.
