# cp: 2.7 nA output leakage through the cal_hold input switch

- Seen: benches/cp.sp printed i_leak_na = 2.73 at typical, equal with en high
  (pump idle) and en low.
- Cause: with cal_hold low the mid-supply divider is switched off, so its tap
  sits at vdd; the low-Vt transmission gate from that tap to the follower
  input leaked into the input, and the closed input switch passed it on to out
  (worst at vout = 0.4 V, 1.4 V across the open switch).
- Fix: that gate (XMG2n/XMG2p) is regular-Vt nfet_01v8/pfet_01v8. i_leak_na
  fell to 0.13 at typical (0.52 slow, 0.017 fast).
