# pfd: the NAND's inner-node holders pull rn0 down while one input is high

- Seen (a development deck: the circuit of benches/pfd.sp, the pfd of
  docs/failures/pfd-device-voltage.md's fix, e = +-1000 and +-100 ps; rn0's
  lowest voltage from 0.12 ns after the earlier input's edge to 0.1 ns
  after the later one's, while only one of ru, rd is high and the NAND's
  output is to stay high): rn0 falls to 1.129 V at typical (e = +-1000 ps;
  1.476 V at e = +-100 ps) and 1.106 V at fast (e = +1000 ps), at 9.35 and
  9.31 ns, within some 60 ps of the earlier of ru, rd rising. The design before the holders kept
  it at 1.877 V at fast (same deck, e = +-1000 ps). rst stayed at 0.001 V
  in each of these runs, and the bench's transfer (dead_zone_ps = 0,
  monotonic = 1, `signoff sim signoff/slorq.toml pfd --corner X` at the
  three corners, and at the 12 combinations of model/pvt.py) shows no
  reset started by it; the margin left to the next inverter's threshold
  (about half the supply) is some 0.2 V.
- Cause: the holders MNH1, MNH2 (nn1, nn2 to ground, gate orn) are on
  until the NOR's output orn falls, one NOR delay after the earlier input
  rises; in that time the upper device of one NAND half is already on, so
  rn0 has a path to ground through it and the holder, against the NAND's
  PMOS of the other input (0.5 um, made smaller in the same fix, which
  deepened the dip: 1.394 V with 1 um PMOS at typical, the same deck).
- Attempt (not built in; the same deck, typical): holders 0.42/1 in place
  of 1/0.5: rn0's lowest 1.488 V at e = +1000 ps, but the reset pulse
  305.5 ps (299.7 ps with 1/0.5) and orn's overshoot 1.939 V (1.918 V),
  the device figures 1.9386 / 1.9373 / 1.9386 / 1.9437 V at e = 0 and
  +1000 ps. It needed the middle inverter's NMOS retuned and the benches
  rerun: done below.
- Fix made: the holders at 0.42/1 (analog/pfd.spice), with the middle
  inverter's NMOS at 0.42/0.22 so that the reset pulse stays near 300 ps
  (301.69 / 399.05 / 240.87 ps on the bench at typical / slow / fast).
  rn0's lowest while one input is high (the same deck, e = +-100 and
  +-1000 ps): 1.488 V at typical, 1.521 V at fast (with the middle NMOS at
  0.42/0.23, which is after rn0 in the chain), 1.446 V at slow (0.42/0.22);
  rst at most 0.002 V in each. A holder gated by a net that falls before
  either NAND input rises (bu AND bd) would not fight at all, at the cost
  of a gate on bu and bd; not tried.
- Runs: the development deck above (kept outside the project's files).
