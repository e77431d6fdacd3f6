# bring-up tests: the models under Verilator slow down in a long hold

- Seen: a trial copy of the bring-up code that ignored `cal_fail` kept
  polling status with the PLL in its failed state (cal_hold high, the pump
  holding vtune) at 138 MHz; the Verilator harness (fw/test) then ran for
  more than 11 minutes of CPU without finishing, its memory growing, where
  the whole run takes 3.2 s. A stack sample was in
  `VlProcess::disableFork` called from lf_model's process.
- Measured on pll_analog_model alone under Verilator 5.046 (`--binary
  --timing`, typical include, 125 MHz reference, band 8, code 12, enables
  and cal_hold high throughout): 10 us of hold in 0.6 s, 20 us in 4.9 s,
  40 us in 156 s (memory 4, 11, 27 MB); with the vtune check off, 30 us in
  57 s, and the same 30 us with cal_hold low for 5 us in the middle in
  3.5 s. So the cost grows with
  the length of an unbroken hold, much faster than linearly, and a break
  in the hold brings it back down.
- Likely cause (not proven): under cal_hold the pump model's current follows
  the filter's node at every 200 ps tick of lf_model, so each tick ends
  with `@(i_in)` firing at once and `disable fork` killing the pending
  `#TICK` branch; Verilator's `disable fork` seems to leave something behind
  each time, and each later disable walks over all of it. In closed loop
  the pump's current changes only at UP/DN edges, and the tests' holds
  (power-up, search, alignment) last 3 to 6 us.
- Fix (harness): the code returns as soon as status shows cal_fail, and
  the harness switches the PLL off right after, so no hold in the tests is
  longer than 5.9 us (figure hold_max_us). The harness fails the run when
  cal_hold stays high for more than 16 us without a break (the longest a
  correct sequence holds: power-up's pump wait, five tests of at most 136
  cycles of the logic's clock, the alignment's 144 cycles), so a fault of
  that kind fails in under a minute instead of stalling. The Icarus benches
  are not affected. A change in lf_model that waits for the next tick or a
  change of the current without a fork would remove the cause; that file
  is outside the bring-up code.
