# quad: phase-buffer mismatch, quadrature_mismatch unmet

Row quadrature_mismatch (quad.spacing_err_ps, 30 seeds at typical with the
kit's mismatch, 3 sigma about the mean, at most 4 ps) is not met.

- Seen (benches/quad.sp, `signoff sim signoff/slorq.toml quad --corner
  typical`, 30 samples):
  - first cut: samples 1.09 to 11.81 ps, mean 5.2 ps, sigma 2.28 ps,
    3-sigma figure 12.05 ps (nominal devices: 0.581 ps);
  - after the two changes below: samples 1.53 to 6.67 ps, mean 3.41 ps,
    sigma 1.30 ps, 3-sigma figure 7.30 ps (nominal devices: 0.076 ps).
- Which devices (first cut): development runs of the same circuit with
  the kit's mismatch on one block at a time (the others on copies of the kit's
  device models with the mismatch switch at 0), 3 seeds, spacing errors
  over 12 to 20 ns: the four phase buffers alone moved the worst spacing
  error to 2.0, 5.5 and 7.7 ps; the quadrature divider alone moved the
  spacing errors by at most 0.43 ps; oscillator and feedback chain alone by
  at most 0.1 ps. Within the buffer (16 buffers on one 2 GHz sine drive,
  0.3 V peak a side through 50 ohm, each into 150 fF; mismatch on one
  group of devices at a time; 2 seeds, 32 buffers), the sigma of the delay
  from the input crossing to the output's mid-swing was: vb divider
  resistors (Rvt, Rvb) 1.60 ps, PMOS mirror (M3, M4) 0.94 ps, input pair
  (M1, M2) 0.59 ps, first inverter 0.32 ps, second inverter 0.15 ps, input
  bias resistors 0.08 ps, tail 0.05 ps, MIM capacitors 0.005 ps; all
  together 1.88 ps. A buffer's delay is about 175 ps.
- Cause: the buffer's first stage is slow and biased in triode. The PMOS
  mirror takes 1.05 to 1.33 V of the supply (mirror node 0.47 to 0.75 V),
  the input pair's gates sit at the 1.16 V that the vb divider sets, and the
  tail node at 0.13 to 0.22 V, so the tail is in triode and the stage's
  current follows its input common mode. Each buffer has its own vb
  divider of 0.35 um xhigh_po (kit mismatch 4.64 % / sqrt(W L) on each
  resistor), so vb differs from buffer to buffer by about 1.7 % (estimate
  from the kit's coefficient), which moves that buffer's current and
  delay. The mirror's current mismatch moves the slew of the output node
  a, which takes about 100 ps to reach the first inverter's threshold.
  The spacing error takes the difference of two buffers' delays, and the
  figure is the worst of four such differences.
- Changes made:
  - cml2cmos: Rvt and Rvb redrawn as 1.41 um xhigh_po (l = 22.5 and 40
    um, the same ratio; about 20 times the area), vb 1.159 V before and
    1.153 V after: buffer delay sigma 1.88 ps before, 1.08 ps after (16
    buffers, 2 seeds), delay 175 ps both, supply current unchanged.
  - div2_cml: the Q pair's dummy load 31 um in place of 33 um
    (docs/failures/div-q-dummy-load.md): nominal spacing error 0.581 ps
    before, 0.076 ps after.
- Tried and not kept (16 buffers with the vb change in; two sets of
  development runs, one without and one with signoff's ngspice settings,
  each compared with the cell as kept in the same set: 1.08 ps in the
  first, 2 seeds; 1.27 ps (2 seeds) and 1.33 ps (4 seeds) in the second):
  - first set: mirror W = 80 (delay sigma 1.32 ps, delay 198 ps), mirror
    L = 0.5 (1.12 ps, 222 ps), mirror W = 80, L = 0.5 (1.42 ps, 238 ps);
    tail 12 units in place of 30 (1.45 ps, 208 ps); input pair W = 32
    (1.05 ps, 175 ps, 0.2 mA more a buffer); first inverter W = 12 (1.10
    ps);
  - second set: first inverter W = 4 or 6 (1.71, 1.35 ps, 2 seeds); mirror
    W = 30 (1.22 ps, 2 seeds); mirror L = 0.18 (1.37 ps, 2 seeds); input
    pair L = 0.15 with W = 16, 24, 32 (1.25, 1.19, 1.23 ps, 4 seeds each;
    delay 147 to 149 ps against 174 ps, 0.1 to 0.3 mA more a buffer).
  None comes near the delay sigma of about 0.7 ps that a 4 ps 3-sigma
  figure asks for (a Monte Carlo of four independent delays: mean + 3
  sigma of the worst of four successive differences is 4.5 times the delay
  sigma, plus the nominal error), and none was kept: the best gain, about
  10 %, is within the scatter of a 32- or 64-buffer estimate.
- Open: the row needs a buffer whose delay is several times shorter or
  whose bias does not follow its own resistor divider: for example a
  resistor-loaded differential first stage whose output swing does not
  depend on a mirror, or one vb shared by the four phase buffers (a port
  more on cml2cmos). Neither is a resizing, and neither was tried.
- Bench: benches/quad.sp (typical, 30 samples), and development runs as
  said above.
