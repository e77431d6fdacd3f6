# logic: the largest lock_n broke the lock-time row

- Seen (review): lock_n is the count of successive in-window samples, one
  a clk cycle (16.4 ns at 122 MHz); its field had 8 bits, and lock_n = 255
  gave 11.25 us from enable to lock, over the 10 us of the lock-time row,
  which the default 32 meets at 8.0 us.
- Fix: the field has 6 bits (0 to 63; bits 7:6 read 0; the map's version
  is 2): the largest adds 31 samples, 0.51 us at 122 MHz. The bring-up code
  refuses a larger lock_n (PLL_ERR_CFG).
- Check: the logic bench's lock_n63 case (lock_n 63 at 122 MHz, typical
  include) locks in 8.65 us; its regs case writes all ones to lock_cfg and
  reads 0x0000FF3F; lock_count counts lock at exactly 63 samples.
