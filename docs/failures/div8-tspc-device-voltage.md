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
- Fix (first version): none made. Keeping the true-single-phase-clock
  stage, each of its floating nodes would need holding (a static latch in
  place of each dynamic node); a static master-slave flip-flop for each
  stage looked the likely cure.
- Runs: `signoff sim signoff/slorq.toml div --corner typical|slow|fast`
  (2026-12-21) and the development deck above.

## The clock input's load, and static stages tried (2026-12-21)

- The feedback cml2cmos: its drain-source figure (vds_buf_v 1.959 V at
  fast, over the rating) is its output fck. A development deck of the
  chain (benches/div.sp's nominal drive and loads, fast, 6 to 22 ns; the
  largest and smallest voltage of each buffer output): fck 1.959 /
  -0.021 V, the four phase outputs (150 fF each) 1.930 / -0.014 V. fck
  rose from 1.890 to 1.959 V while the buffer's a2 rose from 0.005 to
  0.69 V (7.84 to 7.92 ns), before Mno pulled it down: a2's edge coupled
  through the output devices' gate-drain capacitance into fck, which
  carried only 15 fF of wire and this block's clock gates.
- Load on fck (the same deck, fast, 6 to 16 ns; the largest v(fck)):
  | added on fck | largest v(fck), V |
  |---|---|
  | none | 1.959 |
  | 10 / 20 / 40 / 80 fF (capacitor) | 1.957 / 1.955 / 1.950 / 1.943 |
  | NMOS gate, L = 1, W = 10 / 16 / 24 / 32 | 1.943 / 1.936 / 1.929 / 1.924 |
  At ss, -40 C, 1.89 V (the slow corner's models, the fast corner's
  supply and temperature; the same deck, 6 to 22 ns): 1.985 V with none,
  1.948 / 1.938 / 1.931 V with the NMOS gate at W = 16 / 24 / 32. The
  source of the buffers and the second divider (fast, 6 to 16 ns): 11.09
  mA with none, 11.29 mA with W = 16, 11.39 mA with W = 24, 11.49 mA
  with W = 32.
- Fix made (the buffer's figure): div8_tspc carries Mcap, an NMOS of W =
  24, L = 1 whose gate is ck and whose drain, source and bulk are vss, on
  its clock input. benches/div.sp and benches/quad.sp list its pair
  (36 MOSFETs). The stages are unchanged, so benches/loop.py's preset of
  each stage's y and its DIV8_STAGES stand as they are.
- Runs with Mcap (schematic; `signoff sim signoff/slorq.toml div --corner
  X --out ...` and `signoff sim signoff/slorq.toml quad --corner X
  --samples 0 --out ...`):
  | figure | typical | slow | fast |
  |---|---|---|---|
  | vds_buf_v, div / quad (V) | 1.839 / 1.838 | 1.749 / 1.748 | 1.931 / 1.931 |
  | vgs / vgd / vgb_buf_v, div (V) | 1.811 / 1.811 / 1.811 | 1.723 / 1.723 / 1.723 | 1.901 / 1.901 / 1.901 |
  | div8 gs / gd / gb / ds, div (V) | 1.919 / 2.049 / 1.983 / 2.010 | 1.823 / 1.947 / 1.885 / 1.897 | 2.021 / 2.146 / 2.074 / 2.126 |
  | div8 gs / gd / gb / ds, quad (V) | 1.919 / 2.049 / 1.982 / 2.010 | 1.823 / 1.947 / 1.885 / 1.897 | 2.021 / 2.146 / 2.074 / 2.126 |
  | i_div8_ua | 62.5 | 61.0 | 63.3 |
  | div8_fmax_ghz | 6 | 5 | 8 |
  | div2_fmax / fmin (GHz), div2_amin_v | 7.5 / 0.5, 0.04 | 6.5 / 0.5, 0.02 | 10 / 0.5, 0.05 |
  | spacing_err_ps (nominal) | 0.342 | 0.477 | 0.207 |
  quadrature_mismatch (`signoff sim signoff/slorq.toml quad --corner
  typical --samples 30 -j 3`): mean 1.333 ps, sigma 0.589 ps, 3-sigma
  3.10 ps (before: 1.340, 0.582, 3.09 ps). The buffers' four terms are
  within 1.95 V at the three corners; div8_tspc's are within it at slow
  (the slower clock edges) and still over at typical and fast.
- The loop's start: a development deck of the chain (benches/div.sp's
  nominal drive; rstb released at 10 ns with a 100 ps edge through 1
  kohm, as benches/loop.sp; each stage's y preset to 0 V, as
  benches/loop.py) gives fb's first two rising edges at 13.339 / 21.338
  ns (typical), 13.994 / 21.992 ns (slow), 13.709 / 21.708 ns (fast)
  without Mcap and 13.377 / 21.375, 14.041 / 22.039, 13.739 / 21.737 ns
  with it: on the same clock edge, 30 to 47 ps later (the slower fck).
  The transistor loop has not been run with this change.
- Static stages tried in place of the TSPC stage (development decks; not
  kept). Each: the chain deck above at fast (device terms over 6 to 16
  or 22 ns, the largest over the block's devices; i = the block's own
  supply current) and the block alone on benches/div.sp's part-2 pulse
  clock at slow (divides by 8 within 1 % over 4 periods after 20 input
  cycles, as the bench's sweep):
  | stage | fast gs / gd / gb / ds (V) | worst node (fast) | i (uA) | slow: divides at |
  |---|---|---|---|---|
  | transmission-gate master-slave, NOR/NAND reset, local clock inverter, W 0.84/1.26 | 2.128 / 2.066 / 2.128 / 2.066 | m1 (master's store) 2.128 V | 105 | 1 GHz (2 not run), not 3: its first stage divides by 3 (typical: 3, not 4) |
  | the same, all widths doubled | not run | - | - | 2 GHz, not 3 |
  | six-NAND edge-triggered flip-flop (toggle) | 2.031 / 2.030 / 2.044 / 2.188 | stack nodes -0.27 V | 103 | 2 GHz, not 3 (typical: 2, not 3) |
  | clocked-inverter (C2MOS) master-slave with clocked keepers | 2.057 / 2.046 / 2.057 / 2.212 | stack nodes 2.22 / -0.25 V | 76 | not 3 GHz (2 not run) |
  | transmission gates with matched local clocks (a pass gate beside the clock inverter) | 2.049 / 2.048 / 2.049 / 2.049 | NOR output 2.049 V; m1 1.997 V | 107 | not 3 GHz (2 not run) |
  | the same, an NMOS gate (W 1, L 0.3) on every node | 2.008 / 2.011 / 2.008 / 2.008 | NOR output | 151 | not 3 GHz (2 not run) |
  | the same, W 2 | 1.984 / 1.985 / 1.984 / 1.984 | NOR output | 187 | not 2 GHz |
  | matched clocks, resets in NAND gates only | 2.024 / 2.019 / 2.028 / 2.028 | m3, the clock inverter | 103 | 2 GHz, not 3 (typical: 3) |
  | the same, NMOS gate W 2, L 0.3 on every node | 1.968 (all four) | the local clock inverter's output | 174 | not 3 GHz (2 not run) |
  | the same and the input load (W 10, L 1) | 1.961 / 1.961 / 1.961 / 1.957 | NAND output m2 | 174 | 1 GHz, not 2 |
  | TSPC with the input load and NMOS gates (W 2, L 0.3) on x, y, q, n1 to n3 | 2.038 / 2.083 / 2.038 / 2.049 | y 2.038 V | 100 | 3 GHz, not 4 |
  | the same, W 4 | 2.001 / 2.034 / 2.001 / 2.013 | y 2.001 V | 135 | not 3 GHz |
- Why (inverter chains on the same models, fast, minimum inverters W =
  0.42 / 0.84, 30 ps input edges; largest node voltage, 10-90 % edge):
  fan-out 1: 2.049 V, 27 ps; 2: 1.984 V, 49 ps; 3: 1.956 V, 69 ps; 4:
  1.941 V, 90 ps; 6: 1.924 V, 131 ps. The overshoot of a static node is set by
  its fan-out (how slow its edges are against its driver), about the
  same at every corner (fan-out 4 at slow: 1.761 V at 1.71 V, 170 ps),
  and the fast corner's 1.89 V leaves 0.06 V. Every node of a divider
  then needs a fan-out of about 5, and at slow its gates become too slow
  for a toggle stage to run at 3 GHz (each needs three to five gate
  delays a clock period); a dynamic stage's nodes need a capacitance
  that takes its speed the same way.
- Left open: div8_tspc's own terms at typical and fast (best figures:
  the runs with Mcap above, 2.049 V at typical and 2.146 V at fast, gate
  to drain). The static stages of the table are outside the
  specification's divider in any case: it fixes the chain as a CML
  divide-by-2, a second CML divide-by-2 and a TSPC divide-by-8, so they
  were development decks only, and the stage stays the TSPC stage. Within
  the TSPC stage the attempts are: slower clock edges, a stronger q
  pull-up, a keeper on y (the first table), and MOS loads on every node
  at W = 2 and 4 (2.083 and 2.034 V at fast, the second no longer
  dividing at 3 GHz at slow). By the fan-out figures above, the loads
  that would bring every node within 0.06 V of the fast corner's rails
  slow the stage by about as much as a fan-out of 5; no cut of that kind
  was run to a divide-by-8 figure at slow. This stays open, with its best
  figures in the datasheet.

## Capacitors of both kinds on every node of the TSPC stage (2026-12-22)

- Deck (development, kept outside the project's files): benches/div.sp's
  part 3 (the chain at 4.0 GHz, 0.5 V peak, div8_tspc clocked by the
  feedback cml2cmos at 1 GHz, Mcap in place), every div8_tspc device's
  four terms over 6 to 22 ns, and its part 2 (a separate div8_tspc on a
  pulse clock with edges a quarter of the period, 100 ohm, 30 + 5 fF
  load): divides when the output period over 4 periods after 20 input
  cycles is 8 input periods. On the block as it stands it gives 2.0206 /
  2.1459 / 2.0738 / 2.1258 V at fast (gs / gd / gb / ds), the bench's
  2.0206 / 2.1462 / 2.0742 / 2.1258 V (`signoff sim signoff/slorq.toml div
  --corner fast`, 2026-12-22, the same tree).
- What differs from the loads tried before (NMOS gates only, on some
  nodes): each node of each stage (x, y, q, n1 to n4) gets an NMOS gate to
  vss, which holds it when it is high (inverted channel), and a PMOS gate
  to vdd, which holds it when it is low; L = 0.5, W as below (um).
  | attempt | fast: worst term, device | slow: divides at |
  |---|---|---|
  | 1: W = 2 on every node, both kinds | 2.006 V gd, x1.Mn2 (x1.y 1.981 V) | 1, 2 GHz; not 3 (16 periods) |
  | 2: y 4, x 3, n2 3, q 3, others 2 | 1.985 V gd, x2.Mn4 (q1 -0.070 V) | 1, 1.5 GHz; not 2 |
  | 3: 2 with q 5, n1 2.5 | 1.968 V gd, x1.Mn2 (x1.y 1.952 V) | 1, 1.5 GHz |
  | 4: 3 with y 6, x 4 | 1.965 V gd, x2.Mn4 (q1 -0.056 V) | 1 GHz; not 1.5 |
  | 5: 4, each node's capacitor by the side it is kicked to (y: NMOS 6, PMOS 2; q: NMOS 3, PMOS 7; n1 NMOS only; n2 both 3) | 1.968 V gd, x2.Mp3 (q1 against x2.y) | not 1.5 GHz (12 periods) |
  | 6: 5 with Mp3 W = 1, Mn4 W = 1.5 (less clock charge) | 1.964 V gd, x1.Mp3 | not 1.5 GHz |
  | 7: 5 for the first stage, about twice its capacitors for the second and third (they run at a half and a quarter of the clock) | 1.978 V gd, x2.Mp3 (q1 1.954 V: its heavier load) | not 1.25 GHz |
  The chain divided by 32 at fast in every one (fb period 7.996 ns).
- Read: each node's kick falls as its capacitance rises, and the stage's
  speed falls with it; the terms left are between two nodes, each 0.03 to
  0.06 V past its rail at the same edge (q1 below vss as x2.y rises above
  vdd), so both must be held at once. The best figure with a divider that
  still divides at 1.5 GHz at slow (attempt 3) is 1.968 V at fast, over
  the rating; the loop's divider needs 1.0 to 1.05 GHz. Not kept: the
  block stays as it was (2.049 V at typical, 2.146 V at fast, gate to
  drain), so that benches/div.sp and benches/quad.sp, their device lists
  and the loop's presets are unchanged. Stays open, with its best figure
  in the datasheet.
- Runs: the development deck above at fast (the chain) and slow (the
  pulse clock), 2026-12-22; `signoff sim signoff/slorq.toml div --corner
  fast` on the block as it stands.
