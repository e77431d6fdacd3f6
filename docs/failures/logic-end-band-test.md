# logic: the end bands' failure test passed references beyond the bands' reach

- Seen: a review read the model calibrating and locking at 134.0 and
  134.2 MHz, above what band 0 reaches at 1.4 V (133.88 MHz at typical),
  with no cal_fail. Rerun here (tb/tb_lock_time.sv at 134.0 MHz, typical
  include, Icarus): the search ended on band 0, the end test read "high"
  (its accumulator 0 at the window's end, 256 reference cycles), lock in
  5.95 us, vtune 1.452 V 1 us later, and the model's vtune assertion
  fired (outside 0.4 to 1.4 V for 129 reference cycles).
- Cause: the end test compared band 0 at the hold voltage with
  1 - D_END/1024, D_END = 8, over at most 256 reference cycles. A test
  that runs to its end resolves one count, 0.39 %: with D_END = 8 it
  passes for certain above -0.78 % and fails for certain only below
  -1.17 %, and between the two either can come. Band 0 at the hold
  voltage was 1.04 % below 32 x 134.0 MHz: inside that zone. Band 0
  reaches 0.92 to 1.01 % above its hold frequency over the corners and
  band 15 0.63 to 0.80 % below it (the model bench's tuning tables), so a
  zone reaching 1.17 % lets a reference out of reach pass at every corner.
- Fix (rtl/band_search.sv, its header has the arithmetic): band 0 is
  tested against 1 (D_END0 = 0) and band 15 against 1 + 4/1024
  (D_END15 = 4): each end test fails for certain once the reference lies
  0.39 % or more beyond the end band's hold frequency and passes for
  certain when it needs nothing beyond it. Margin to the narrowest
  corner's reach: 0.53 % (band 0), 0.24 % (band 15).
- Attempt 1, the band-15 test kept as a test of its own after the search:
  at the fast corner 122 MHz ends on band 15, within 0.17 % of the
  reference, and the tighter threshold let that test run almost a whole
  window: lock on the model in 9.67 us (tb/tb_lock_time.sv with the last
  whole run's fast include; 7.16 us there before), 0.33 us inside the
  lock-time row, and over it with lock_n at 63. Attempt 2 (kept): band
  15's test runs on the count of the search's last trial, which is band
  15 itself, with a second accumulator, and the test ends when both
  comparisons are decided (within one window): 6.70 us at fast 122 MHz;
  slow 6.24 / 6.83 / 6.00 us and typical 8.08 / 7.09 / 6.53 us at 122 /
  125 / 128 MHz (the same bench; the slow and fast includes are the last
  whole run's, the typical one the tree's).
- Check (`signoff sim signoff/slorq.toml logic --corner typical`, the
  model with the typical include): range_high_134p0, range_high_134p2 and
  range_low_115p2 (just outside each end) flag cal_fail with the right
  direction and end band; lock_b0 (132.6 MHz) and lock_b15 (116.45 MHz)
  lock in the end bands. range_high_133p4 needs band 0 0.60 % above its
  hold frequency: the present test fails it for certain and the earlier
  margin passed it for certain; the slip end0_margin_8 (D_END0 back to 8)
  on a copy of rtl/ fails there (docs/failures/logic-bench-missed-slips.md).
  134.0 and 134.2 MHz lie in the earlier test's zone where either outcome
  can come, so they alone do not tell the two apart. The unit bench
  (tb/tb_band_search.sv) has an end band at and just beyond the target on
  each side.
