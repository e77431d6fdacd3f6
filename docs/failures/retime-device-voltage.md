# retime: device voltages over the 1.95 V rating

- Check: benches/retime.sp now prints the largest |Vgs|, |Vgd|, |Vgb|,
  |Vds| over the retiming flop's MOSFETs, the largest reverse and forward
  voltage of their drain and source junctions (vdev_rt_gs_v, _gd_v,
  _gb_v, _ds_v, _jrev_v, _jfwd_v) over every time point of its 26
  transient runs, and names the device of each. The rating is 1.95 V: the
  range in which SkyWater's SKY130 documentation gives the SPICE models of
  the 1.8 V devices as valid, not a reliability limit. At fast (1.89 V) it
  leaves 0.06 V past either rail on any node.
- Seen (the design before; its delay line of long-channel devices, W/L =
  0.42/0.65): 2.131 / 2.035 / 2.201 V at typical / slow / fast, on the
  delay line's w4 (XMNW4's drain, XMNH1's gate), and XMPW4's drain
  junction 0.31 to 0.33 V forward.
- Where and why (a development deck: the retime bench's circuit, one
  transient a phase error, every net of the block recorded; it gives the
  bench's 2.1306 V at typical to the digit): when d falls, w3 rises from
  0 to 1.0 V in about 20 ps (XMPW3, 1.2/0.15, into a light node), and w4,
  at vdd, rises with it to 2.131 V (11.2575 ns at e = +1500 ps, typical)
  before XMNW4 turns on and pulls it down: XMPW4's gate (0.42 x 0.65 um,
  about 2.3 fF of gate, its channel charge and overlap) couples w3's edge
  into w4, whose own load (the squaring inverter's gates, the drains) is
  about 4 fF. XMPW4's drain junction to the well clamps it at 0.33 V
  forward. The same happens on w1 to w3 (w1 2.02 V and -0.20 V, w2 2.03
  V, w3 -0.27 V at typical). At fast about 20 other nodes went 0.06 to
  0.27 V past a rail: the flops' store nodes m11, m12, s11 (2.03 to 2.05
  V, -0.12 V: the transmission gates' clock charge), the NOR's PMOS stack
  node no1 (2.10 V: both PMOS off while a gate moves), orn, dly, c1b (2.0
  V), and the input d (the pfd's updn, 1.97 V).
- Attempts (development deck at fast unless said, worst |V| of any term):
  | change | worst (fast) | dly_rise (typ / slow / fast) |
  |---|---|---|
  | none | 2.2016 V (w4) | 837 / 1142 / 615 ps |
  | delay devices 0.42/0.15 with an NMOS and a PMOS gate of 1/1 on each w node | 2.0446 V (flop 2's master m12) | 884 / 1232 / 651 ps |
  | and 0.5/0.5 gates on every flop node, 1/0.5 on the clocks, 1/0.5 on d; NAND(s11, dlyb) in place of the NOR | 2.0376 V (the NAND's inner node, -0.14 V) | 733 ps at fast |
  | the NAND's inputs swapped (dlyb next to the output), 1/0.5 on the flop nodes, 2/0.5 on d, the NAND's PMOS 0.5 | 1.9834 V (na1 -0.095 V, floating while s11 falls) | 784 ps at fast |
  | a PMOS gate (1/0.5) on na1 in place of its NMOS gate, 1.5/0.5 on the flop nodes | 1.9458 V (na1) | 834 ps at fast |
  | 1.5/0.5 on the clocks, 3/0.5 on d, na1's PMOS 1.5, the NAND's NMOS 0.6, the delay line's gates 0.8/1 | 1.9349 V (m12) | 747 ps at fast |
  The last one's flop (with the delay line's gates at 0.58/1) put q's delay at 445 ps at typical (flop 2's slave and
  clock nodes heavy; q was still at 0.89 V 0.45 ns after the edge, where
  the bench starts reading it): flop 2 now takes ck itself as its clock
  (a 30 fF net driven through 200 ohm) with c2b from an inverter 1/2 and
  2/0.5 gates, its master inverter 1/2, its slave's gates 1/0.5 and
  0.75/0.5, and q's inverter 0.5/1: 1.941 V at fast, q's delay 237 ps at
  typical. The delay line's gates were then cut to 0.44/1 for the window
  (they and the flop's capacitors moved it: 700 ps at typical with dly
  rising after 835 ps; flop 1's clock c1 is slower with its capacitors).
- Fix (analog/retime.spice): the design above, 103 MOSFETs (62 before),
  47 of them capacitors. Figures: analog/retime.spice's header, from
  `signoff sim signoff/slorq.toml retime --corner typical|slow|fast`
  (schematic, 2026-12-22). Within 1.95 V at the three corners.
- What moved: the window (600 / 843.75 / 481.25 ps against 600 / 837.5 /
  437.5 before: the short-channel delay is relatively slower at fast),
  q's delay (237 / 328 / 195 ps falling, 213 / 287 / 158 before),
  dly_fall (426 / 556 / 346 ps, 180 / 238 / 141 before: flop 1 stores dly
  before it falls with more room). benches/char_retime.sp, run by hand on
  the new block at typical (the same circuit and models): window 609.4 ps
  (its 11.7 ps bisection), tcq 236.8 ps.
- The bench's ramp run: at fast the new block's q fell after ref edge 0
  (its state from the operating point, sampled with the first fb edge
  only 0.75 ns before that edge, less than the delay line and d2's setup)
  and the ramp's first fall was then that one ("q falls after ref edge 0
  reporting the cycle of e = -1250 ps"). The ramp now looks for q's fall
  from 0.5 ns after ref edge 1, where q must be high (it reports e = -1000
  ps, outside the window); the deck stops otherwise. With it: edges 3 and
  8 at typical, 2 and 9 at slow, 4 and 7 at fast (as the design before).
- The whole range of temperature and supply (development, not a sign-off
  check: `python3 model/pvt.py decks OUT all --bench retime --cells CELLS`,
  CELLS the typical retime run's cells.spice, the pfd and this block's
  schematics, two at a time; 2026-12-22). Window (ref ahead / fb ahead,
  ps), q_tcq_ps, and the largest of the four terms and the junctions (V):
  | combination | window | q_tcq_ps | worst term | junctions reverse / forward |
  |---|---|---|---|---|
  | tt, -40 C, 1.71 V | 725 / 725 | 261.0 | 1.774 (gd) | 1.765 / 0.055 |
  | tt, -40 C, 1.89 V | FAILED (below) | - | - | - |
  | tt, 85 C, 1.71 V | 643.75 / 637.5 | 262.3 | 1.767 (gd) | 1.762 / 0.052 |
  | tt, 85 C, 1.89 V | 562.5 / 562.5 | 222.8 | 1.946 | 1.946 / 0.056 |
  | ss, -40 C, 1.71 V | 943.75 / 943.75 | 331.2 | 1.773 (gd) | 1.770 / 0.060 |
  | ss, -40 C, 1.89 V | 781.25 / 781.25 | 264.9 | 1.957 (gd) | 1.946 / 0.056 |
  | ss, 85 C, 1.71 V | 843.75 / 843.75 | 328.3 | 1.771 (gd) | 1.764 / 0.054 |
  | ss, 85 C, 1.89 V | 731.25 / 731.25 | 275.4 | 1.954 (gd) | 1.947 / 0.057 |
  | ff, -40 C, 1.71 V | 556.25 / 550 | 203.5 | 1.764 | 1.764 / 0.054 |
  | ff, -40 C, 1.89 V | 481.25 / 475 | 167.5 | 1.941 | 1.941 / 0.051 |
  | ff, 85 C, 1.71 V | 493.75 / 493.75 | 210.1 | 1.761 (gd) | 1.760 / 0.050 |
  | ff, 85 C, 1.89 V | 437.5 / 437.5 | 180.3 | 1.943 | 1.943 / 0.053 |
  ss, 85 C, 1.71 V and ff, -40 C, 1.89 V are signoff's slow and fast
  corners and give their figures. Over the rating: ss at 1.89 V, -40 C
  (1.9572 V gd, 1.9549 gs) and 85 C (1.9540 V gd): the slow models' kicks
  at the fast supply, 0.004 to 0.007 V past 1.95 V; open (every 1.89 V
  combination of the pfd is over too, docs/failures/pfd-device-voltage.md).
- tt, -40 C, 1.89 V: the deck stopped ("q is not a single step against
  the phase error"): q = 0 at e = -1200 ps, 1 at -1000 and -1500 ps. Why
  (the development deck at that combination, e = -1200 ps, run to 25.1
  ns): for e below -1100 ps the feedback source's delay is negative, fb
  is already high at t = 0 and cycle 0 has no DN pulse; what q reports
  after ref edge 1, which the bench reads (9.6 to 17.0 ns), is then only
  the "pulse that does not end" test, dly rising against that edge, and
  here d2 crossed vdd/2 at the edge (1.15 V at 9.10 ns, 1.57 V at 9.20
  ns) and flop 2 kept 0. The next cycle, the first with a whole DN pulse,
  is caught by flop 1 and q = 1 from 17.6 to 25.0 ns (mean 1.890 V). A
  bench that reads the third cycle hit ngspice's "timestep too small" at
  a pulse corner of that cycle (fast, e = -462.5 ps, 24.64 ns: the same
  with `.option minbreak`; max step 4 ps got past it at that point) and
  was not kept: the bench reads the second cycle as before, and its
  start-up at e below -1100 ps is left as it is, noted here.
- The ss, 1.89 V figures come from the bench's bisection runs near the
  window's edge (the development deck at ss, -40 C, 1.89 V gives 1.9474 V
  at most at e = 0, +-781, +-800 and +-1500 ps; the bisection's own
  points were not rerun): flop 1 sampling dly on its edge. Left open,
  0.007 V over, with the pfd's 1.89 V combinations.
- Not run with it: the transistor loop, the model's characterisation
  (the typical parameters were not regenerated).
