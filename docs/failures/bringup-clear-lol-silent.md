# bring-up: the loss-of-lock count's clear could fail silently

- Seen (review of fw/pll_bringup.c): after a relock, pll_monitor wrote
  clear_lol and read status up to PLL_CLEAR_READS_MAX times until the
  count read 0; when it never did, the loop ended and the call returned
  PLL_RELOCKED all the same.
- Fix: the loop returns PLL_RELOCKED only on a read of 0; after its bound
  it returns PLL_ERR_CLEAR_LOL, with lol_seen and lol_count in the result.
- Check: the bring-up bench's clear_lol_stuck case: the harness's bus drops
  the clear_lol bit of every write to ctrl; after a loss of lock (125 to
  127 MHz) pll_monitor returns PLL_ERR_CLEAR_LOL with lol_count 1 and the
  harness reads lol_count 1; with the bus mended the next call clears it
  (PLL_RELOCKED, lol_count 0).
