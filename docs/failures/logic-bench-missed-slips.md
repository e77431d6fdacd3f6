# logic: slips that the logic and bring-up benches did not catch

- Seen (a review): of 9 single slips planted in a copy of rtl/, the logic
  and bring-up benches caught 3 by their figures and a fourth, the
  pump-table index with its least bit dropped, only by Verilator's lint
  on the unused bit (an index `band ^ 1` would have passed both). The
  survivors: a counting window one cycle short (band_search.sv), lock
  after lock_n - 1 and loss after lock_m + 1 (lock_detect.sv), the
  alignment's slip to the wrong neighbour (pll_ctrl.sv), band 15's end
  test with its sign flipped (band_search.sv).
- Cause: the pump table was near uniform (the reset codes, and the
  bring-up harness's table one code below each), so a neighbour's entry
  gave the same code; lock_n and lock_m were never counted; the range cases
  lay far out (110 and 140 MHz); no case locked in band 0 or 15; nothing
  looked at the alignment's band or at a test's length.
- Fix (tb/tb_logic.sv, fw/test/bringup_main.cpp; their headers list the
  cases): icp against a table of 16 different codes for each band under
  the band override, and non-uniform tables in lock (logic lock_125 and
  bring-up lock_b15, the reset codes with each odd band moved 1 or 2 codes
  off its neighbours; bring-up lock_122, the same on even bands); lock_count (lock and loss counted sample by sample
  at two settings); references just outside each end (134.0, 134.2, 115.2
  MHz) and at 133.4 MHz, inside band 0's reach but beyond its end test;
  locks in bands 0 and 15; every test's window driving the model's
  count_window and checked for length (WIN exactly when no early decision)
  and settling (at least 90 ns); every alignment's band (the result's
  slower neighbour) and the oscillator below 32 fref; the icp reset; lock
  failure (lock_fail, retry_lock); lock_n at 63. The logic bench went from
  10 cases to 21, the bring-up bench from 7 to 13.
- Check: each slip planted alone in a copy of rtl/ (with the benches of
  this change: `python3 tb/run_logic.py` and `python3 tb/run_bringup.py`
  on the copy, typical include, the model), the logic bench's figure
  failures (row logic_bench) and the bring-up bench's (row bringup; "build"
  where Verilator's lint stops the build, so the bench prints no figure):

  | slip | logic failures, first check | bring-up |
  |---|---|---|
  | window one cycle short (`t == WIN - 2`) | 20: a test with no early decision counted 127 cycles, not 128 | 0 |
  | lock after lock_n - 1 | 6: lock_count, lock at sample 4 of 4 (lock_n 5), 62 of 63 | 0 |
  | loss after lock_m + 1 | 2: lock_count, loss after 4 samples (lock_m 3), 2 (lock_m 1) | 0 |
  | slip to the faster neighbour | 28: alignment band 8 after a search that found 9, not 10; oscillator above 32 fref | 0 |
  | band 15's end test, sign flipped | 6: lock_b15 ends in cal_fail | 10: lock_b15 |
  | table index, least bit dropped | 11: regs, icp under the band override on the 8 odd bands | build (lint: band[0] unused) |
  | table index `band ^ 1` | 23: regs (18), icp in lock_122, 125, 128, b0, n63 | 7: pump code in every lock |
  | icp reset to entry 0 | 1: reset_mid, icp 10 in reset, not 12 | build (lint: BAND_RESET unused) |
  | SETTLE back to 8 | 87: counts opened 78.1 to 82.0 ns after a band change (count_settle_min_ns 71.4) | 0 |
  | band 0's end margin back to 8 | 6: range_high_133p4 locks, no cal_fail | 0 |
  | no give-up after 3 acquisitions | 4: lock_fail, no lock_fail, 4 searches | build (lint: ACQ_TRIES unused) |

  Every slip now fails the logic bench. The bring-up bench, which runs
  the code's paths rather than counting the logic, catches two by its
  figures and three by the build's lint. The existing fault
  (tests/faults/logic_band_search_direction.patch) still fails the logic
  bench and the unit bench's 23 cases. Four of the slips are kept as
  deliberate-test-bug patches under tests/faults/ (logic_lock_detect_early,
  logic_band15_end_test_sign, logic_pump_table_neighbour,
  logic_band_search_window_short) for signoff fault rows; the others were
  made in a throw-away copy and are not committed.
- Open: the model's count-window assertion itself needs a window opened
  within VCO_SETTLE_S (8.8 ns at typical) of a band change to fire: a copy
  with SETTLE = 3 fired it three times in tb/tb_lock_time.sv at 125 MHz;
  SETTLE = 8 passes it and is caught by the bench's own 90 ns check.
- Later: the first form of these tables (the reset codes plus 1 on odd
  bands; even bands one code below) gave equal neighbours once the pump
  table was regenerated for the redrawn oscillator (reset codes 10 11 11 11
  11 12 12 12 13 13 13 14 14 14 15 15): the benches' own check that every
  two neighbours differ failed (logic 3 failures, bring-up 5). The tables
  are now built so that each moved entry differs from both neighbours
  whatever the reset table holds.
