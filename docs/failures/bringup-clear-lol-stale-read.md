# bring-up code: the status read right after clear_lol shows the old count

- Seen: the first run of the bring-up tests (fw/test, case lol_relock:
  125 MHz, a reference step to 127 MHz, loss of lock, new search, relock)
  failed one check: after pll_monitor wrote clear_lol, its next status read
  still gave lol_count 1 (0x01030507); a read after that gave 0.
- Cause: clear_lol is a w1p field, a flop set at the write's access edge;
  the count clears on the next clk edge, and the next read's data are
  latched in its setup phase at that same edge (rtl/slorq_regs.sv: the read
  mux is registered in the setup phase). The first read after any w1p
  write, or after a write of enable, sees the state one cycle before the
  write took effect. That is the register block working as its header says,
  not a fault of the logic.
- Fix (code): pll_monitor reads status up to four times after the clear,
  until the count reads 0 (PLL_CLEAR_READS_MAX); the waits after enable
  (PLL_OFF_READS_MAX) and after enable low (pll_disable) allow for the same
  one-read lag.
