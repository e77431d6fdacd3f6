# div8_tspc: device voltages over the 1.95 V rating

- Check: benches/div.sp prints the largest |Vgs|, |Vgd|, |Vgb| and |Vds|
  over div8_tspc's devices in the feedback chain (vgs_div8_v, vgd_div8_v,
  vgb_div8_v, vds_div8_v); the rating it states is 1.95 V (SkyWater's
  SKY130 device documentation, as benches/osc.sp holds it).
- Seen (`signoff sim signoff/slorq.toml div --corner X`, the present tree
  before any change of this note): 1.952 / 2.110 / 2.053 / 2.050 V at
  typical, 1.856 / 2.004 / 1.950 / 1.947 V at slow, 2.048 / 2.213 / 2.152 /
  2.148 V at fast (gs / gd / gb / ds). With the feedback chain's second
  divider at rl = 4.5 (docs/failures/pvt-div2-feedback-ff-hot.md), the
  same command: 1.959 / 2.114 / 2.058 / 2.055 V at typical, 1.861 / 2.005
  / 1.952 / 1.949 V at slow, 2.054 / 2.217 / 2.156 / 2.152 V at fast. Not
  met at any corner.
- Where (a development deck: div8_tspc alone at typical, clocked at 1 GHz
  by a 0 to vdd pulse with 60 ps edges through 100 ohm, 35 fF on its
  output; each node's extremes and each device's four terms over 6 to
  40 ns; it gives 1.930 / 2.096 / 2.044 / 2.042 V, near the bench's
  figures): every dynamic node of the three stages goes past the rails:
  x 1.92 to 1.98 V and -0.21 to -0.24 V, y 1.97 to 2.04 V and -0.12 V, n1
  (between Mp1 and Mp2) 2.00 to 2.01 V, n2 down to -0.21 V, and each
  stage's q 1.90 to 1.91 V and -0.10 to -0.13 V.
- Cause (read from those extremes): the clock's edges couple through the
  clocked devices' gate overlap and channel charge (Mp2, Mp3, Mn3, Mn4)
  into nodes that float in part of the cycle (x while the clocked PMOS is
  off and Mn1 is off, y while precharged and not discharged, n1 while Mp1
  and Mp2 are both off), and each stage's q, the next stage's clock, is
  driven by devices of 2 um that its loads' drain swings kick by 0.1 V.
  At fast (1.89 V) the rating leaves 0.06 V past the rails.
- Attempts (the development deck above, typical; gs / gd / gb / ds, V):
  | change | figures | divides by 8 |
  |---|---|---|
  | none (60 ps edges) | 1.930 / 2.096 / 2.044 / 2.042 | yes |
  | clock edges 150 ps | 1.919 / 2.045 / 1.979 / 2.010 | yes |
  | Mp4 W = 4 (q's pull-up twice as strong) | 1.971 / 2.088 / 2.005 / 2.054 | yes |
  | a PMOS keeper on y (W = 0.42, gate q) | 1.925 / 2.050 / 2.027 / 2.023 | yes |
  None comes near 1.95 V: the overshoot is on every node, not one.
- Fix: none made. Keeping the true-single-phase-clock stage, each of its
  floating nodes would need holding (a static latch in place of each
  dynamic node); a static master-slave flip-flop for each stage is the
  likely cure. Either changes the stage's nets, which benches/quad.sp
  (its device list of div8_tspc) and benches/loop.py (its `.ic` on each
  stage's y) name, so it goes with those files; not done in this change.
- Runs: `signoff sim signoff/slorq.toml div --corner typical|slow|fast`
  (2026-12-21) and the development deck above.
