# quad: phase-buffer mismatch, quadrature_mismatch

Row quadrature_mismatch (quad.spacing_err_ps, 30 seeds at typical with the
kit's mismatch, 3 sigma about the mean, at most 4 ps): missed by attempt 1
(7.30 ps); attempt 2 brings it to the limit, 3.74 ps on one draw and
4.02 ps on the next, 4.18 ps on a later tree (see below): not met with any
margin. Attempt 4 (a differential pair in front, one self-biased inverter):
2.94 ps on the row's 30 seeds and 3.05 ps over 100 seeds, met with about 1 ps of margin.

## Attempt 1: the first cut's buffer, resized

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
- Left open by attempt 1: the row needs a buffer whose delay is several
  times shorter or whose bias does not follow its own resistor divider: for
  example a resistor-loaded differential first stage whose output swing
  does not depend on a mirror, or one vb shared by the four phase buffers
  (a port more on cml2cmos).
- Bench: benches/quad.sp (typical, 30 samples), and development runs as
  said above.

## Attempt 2: self-biased, AC-coupled inverters

- Change (analog/cml2cmos.spice, whose header gives every size): the
  mirror-loaded pair and its vb divider are gone. inp is AC-coupled (295
  fF MIM) onto a CMOS inverter (W = 8/16, L = 0.3) held at its own
  switching threshold by a 51 kohm xhigh_po feedback resistor; its output
  is AC-coupled (133 fF) onto a second inverter (W = 8/16, L = 0.15)
  self-biased the same way; two inverters (6/12, 14/28) drive out. Each
  self-biased stage stores its own threshold offset on its coupling
  capacitor, so the mismatch of its devices does not move its output's
  crossing; the first stage's gain at 2 GHz is about 2.3, so it stays
  nearly linear and the cancellation holds. inn carries a dummy of inp's
  load (the divider pairs stay equally loaded); the buffer senses inp
  alone. iref still ends in its diode (50 uA unused a buffer). Ports
  unchanged, so analog/pll_analog.spice is unchanged.
- Seen (benches/quad.sp, typical, the kit's mismatch, 30 seeds):
  - on a development copy of the library with the other blocks as they
    stood in the working tree then (quad_period_ps 500.47): samples 0.63
    to 3.24 ps, mean 1.92 ps, sigma 0.61 ps, 3-sigma figure 3.74 ps;
  - with the cell in place, `signoff sim signoff/slorq.toml quad --corner
    typical --samples 30`, on the working tree a little later (the
    oscillator changed meanwhile, quad_period_ps 501.53; the bench gained
    the second divider's I-pair wires of analog/pll_analog.spice): samples
    0.40 to 3.68 ps, mean 1.59 ps, sigma 0.81 ps, 3-sigma figure 4.02 ps,
    missed by 0.02 ps.
  - Nominal devices (quadrature_corners): 0.243, 0.384 and 0.283 ps at
    typical, slow and fast on the first tree; 0.230, 0.351 and 0.271 ps on
    the second (`signoff sim signoff/slorq.toml quad --corner X --samples
    0`).
  A change of any block's device count redraws every later device's
  mismatch for the same seeds, so the two runs are two draws of the same
  design.
- The margin is nil: with 30 samples the 3-sigma figure scatters by
  about 0.43 sigma, 0.26 to 0.35 ps here, from one draw to another, as
  the two runs show.
  A second sizing with larger first stages (inverters 10/20 and 16/32, 14
  x 14 and 12 x 12 um couplings, no dummy on inn), better in the 16-buffer
  runs (delay sigma 0.50 and 0.72 ps against 0.60 and 0.79 ps, seeds 1
  and 2), gave 4.32 ps (mean 1.80 ps, sigma 0.84 ps) over 30 seeds on
  the first tree (fewer devices, so another draw), and was not kept; with
  the scatter above, the two sizings are not told apart.
- Where the figure comes from now (development runs of the quad bench with
  the mismatch switched off inside one block by a local MC_MM_SWITCH = 0,
  typical; the oscillator had been changed in the working tree meanwhile,
  quad_period_ps 501.53 against 500.47): mismatch in every block but
  div2_cml, 15 seeds: mean 1.44 ps, sigma 0.75 ps, 3-sigma 3.69 ps;
  mismatch in every block but the buffers, 10 seeds: mean 0.84 ps, sigma
  0.46 ps, 3-sigma 2.23 ps. The buffers are still the larger part; the
  divider's part is larger than attempt 1 found (at most 0.43 ps), since
  each buffer now senses one side of the divider against that side's own
  mean rather than the pair's difference.
- Within the buffer (16-buffer runs, seed 1; sigma of one stage's delay
  over the 16 buffers): first inverter 0.23 ps, second 0.44 ps, third
  0.21 ps; the whole buffer 0.60 ps (seed 2: 0.79 ps), delay 266 ps. The
  first cut gave 1.18 ps in the same runs (seed 1). Tried on the way (16
  buffers, seed 1 unless said): first inverter at L = 0.15 (W = 3/6), the
  second on its output directly: 1.84 and 2.01 ps (seeds 1, 2), the first
  stage clips (a1 0.06 to 1.69 V) and keeps its offset; the same at L =
  0.3 (W = 6/12): 0.87, 0.83 ps; second inverter at L = 0.3: 2.9 to 9.5
  ps (its threshold far from the first's, slow edges); first inverter 8/16
  with the second on it directly: 0.75 ps; the inn path made a second
  path of the same kind (the second inverter on the first directly) and
  the two second inverters' outputs cross-coupled by weak inverters: 1.09
  ps (inverters 6/12 and 4/8, cross-coupling 2/4) and 0.81 ps (8/16 and
  8/16, cross-coupling 1/2), slower, not kept.
- Cost: supply current of a phase buffer 1.177 mA at typical (1.110 slow,
  1.254 fast; benches/div.sp) against 1.940 mA (1.691, 2.219) for the
  first cut: about 0.76 mA, 1.4 mW at 1.8 V, less for each phase buffer
  (the feedback buffer's current and the PLL's loop.power_mw were not
  rerun here). Area: 352 um2 of MIM a buffer (295 fF input, 133 fF
  inter-stage, 295 fF dummy) and 35 um2 of gate, against the first cut's
  108 um2 of MIM, 88 um2 of 1.41 um xhigh_po and 286 um2 of gate (a 240
  um2 tail among it). The couplings load the divider more: div2_fmax_ghz
  6.5, 5.5, 8 at typical, slow, fast against 8, 7, 10 (benches/div.sp);
  div2_fmin_ghz 0.25 at each; the feedback buffer still clocks div8_tspc
  at every corner (div8_fmax_ghz 6, 5, 7).
- Tried in the quad bench and not kept: both sides sensed, each through
  the same two self-biased stages, the two second stages' outputs
  cross-coupled by weak inverters (W = 1/2), the n side's third inverter
  as a dummy load, no dummy on inn (a development copy of the library, the
  second tree, 30 seeds): samples 0.32 to 4.10 ps, mean 1.45 ps, sigma
  0.91 ps, 3-sigma 4.18 ps (nominal 0.307 ps); supply current 1.575 mA
  against 1.173 mA for the cell as kept (one buffer on the 16-buffer
  runs' drive, nominal), 416 um2 of MIM. The lower mean fits a smaller
  part from the divider; the larger sigma, two paths' mismatch and a
  latch between them.
- Left: a margin that does not rest on one set of seeds (attempt 3
  below did not give it).

## Attempt 3: a resistor-loaded differential stage in front (not kept)

- Change, in a development copy of the library only (the cell in place is
  attempt 2's): a differential pair (W = 16, L = 0.3) DC-coupled on the
  divider pair, its tail 10 units of the iref diode (W = 40 against 4, L =
  2: 0.5 mA by ratio; tail node 0.58 V against the diode's 1.02 V at
  the operating point, the pair's gates at the divider's 1.5 V common
  mode), 1.17 kohm loads (9 um of 2.85 um res_high_po), no
  mirror; its inp-side output is AC-coupled into attempt 2's chain (same
  sizes), its other output carries attempt 2's dummy. The buffer then
  senses the pair's difference, so the divider's one-sided part should go.
- Seen (benches/quad.sp through a development configuration, typical, the
  second tree, 30 seeds): samples 0.88 to 3.93 ps, mean 2.18 ps, sigma
  0.82 ps, 3-sigma 4.64 ps: missed, worse than attempt 2 (4.02 ps on the
  same tree). Nominal: 0.587 ps at typical (slow and fast not run).
- Cause, as far as seen (one buffer, nominal, on the 16-buffer runs'
  drive): the pair switches fully on the divider's 0.52 V peak-to-peak
  swing, so its output (1.20 to 1.78 V) rises at 4.0 V/ns and falls at
  6.1 V/ns: no more slope than the divider gave inverter 1 directly, an
  asymmetric waveform, and the pair's own offset on top. The delay grew to
  309 ps against 266 ps.
- Cost: supply current 1.710 mA against 1.173 mA (same drive, nominal);
  area 352 um2 of MIM as attempt 2, plus 90 um2 of gate (tail and pair)
  and 51 um2 of res_high_po.
- Left open: the row stands at the limit with attempt 2's buffer. Ideas
  not tried: a linear differential first stage (a lower-gain pair, with
  degeneration, so that its output stays sinusoidal) ahead of the
  self-biased inverters; or the two self-biased paths of the
  cross-coupled variant above combined by a linear stage rather than a
  latch.


## Attempt 4: a linear differential pair, one self-biased inverter

- Change (analog/cml2cmos.spice, whose header gives every size and the
  Pelgrom arithmetic): an NMOS pair (W = 8, L = 0.5) DC-coupled on the
  divider's pair, its tail 20 units of the iref diode (0.99 mA; Md 4/1,
  Mt 80/1), 10 um res_high_po loads (a1 0.86 to 1.47 V); its inn-side
  drain a1 (rising with inp) AC-coupled (11.3 x 11.3 um MIM) onto one
  self-biased inverter (W = 16/32, L = 0.15, 51 kohm xhigh_po), then the
  output inverter (14/28) into the spine. The pair runs at a Vdsat of
  0.343 V (0.50 mA a side), so that it stays nearly linear over the divider's 0.52 V peak
  difference and its own offset only shifts a1's mean, which C2 removes.
  The buffer thereby senses inp - inn. The dummy on inn (Mdc, its gate
  held at vdd through Rd with inn's swing coupled on top, so above the
  supply all the time) is gone; the other
  drain carries a 7 x 7 um MIM. Inverters 1 and 3 of attempt 2 are gone:
  fewer stages, fewer mismatch terms. Ports unchanged.
- Development runs on the way (24-buffer runs: 24 buffers, each on its
  own 2.0 GHz sine pair, 0.26 V peak a side about 1.52 V through 280 ohm,
  into 150 fF; typical, the kit's mismatch, one seed; sigma of the delay
  from the source's crossing to out's mid-swing over the 24; and the quad
  bench through development configurations, the other blocks as in the
  working tree when these runs began; the oscillator has changed since):
  - attempt 2's cell: 0.672 and 0.762 ps (seeds 1, 2), delay 269 ps,
    1.223 mA;
  - attempt 2's inverters at 2.5 times the area (first three stages and
    the couplings), inn on a second first stage: nominal spacing error
    2.85 ps on the quad bench (likely the couplings, 51 kohm with 720 fF,
    not settled in the 12 to 20 ns window; not checked), 12 seeds: mean
    2.51 ps, sigma 0.80 ps, 3-sigma 4.90 ps: not kept;
  - the pair (W = 5, L = 0.5, tail 10 units, 9 um loads, a1 1.30 to 1.71
    V) ahead of attempt 2's whole chain: 0.904 and 1.165 ps (seeds 1, 2),
    1.72 mA; with mismatch in the pair's group alone 0.173 ps, in the chain
    alone 0.837 ps (seed 1): the pair is not the problem, the chain on a
    smaller swing is; quad bench, 12 seeds: mean 1.66 ps, sigma 0.60 ps,
    3-sigma 3.48 ps (nominal 0.158 ps): below attempt 2's 4.18 ps with a
    larger buffer sigma, as it should be if the divider's one-sided part
    went (not separated by a run here);
  - a larger pair (W = 20) 0.964 ps; a degenerated pair (W = 10, tail 16
    units in two halves, 4 um of 2.85 um res_high_po between the sources,
    7 um loads) 0.861 ps; the chain's second and third
    inverters larger 0.842 ps; inverters 3 and 4 doubled 0.976 ps (all
    seed 1, against 0.904 ps);
  - the pair as the first gain stage (no inverter 1; tail 20 units, W = 8,
    a1b into the second inverter): 0.741 and 0.597 ps (seeds 1, 2), delay
    201 ps, 2.10 mA; nominal 0.109 ps;
  - the same with inverter 3 gone too (a1 into one self-biased inverter at
    W = 16/32, then the output inverter; the tail at L = 2): 0.448 and
    0.531 ps (seeds 1, 2), delay 187 ps, 2.09 mA; quad bench nominal 0.285
    ps, 13 seeds (a 30-seed run stopped at 13 to free the cores): mean
    1.23 ps, sigma 0.62 ps, 3-sigma 3.10 ps. Its tail
    sat in triode (Vds 0.33 V against Vdsat 0.38 V); the cell as kept
    has Md and Mt at L = 1 (Vds 0.315 V against 0.270 V) and gave 0.475
    and 0.530 ps (seeds 1, 2), delay 186.6 ps, 2.128 mA; by group (seed
    1): pair 0.175 ps, self-biased inverter 0.524 ps, output inverter
    0.162 ps. Loads of 13 um or a 14 x 14 um C2 gave 0.454 and 0.457 ps
    (seed 1), both 0.439 and 0.485 ps (seeds 1, 2): within the scatter,
    not kept; the inverter at L = 0.2, 0.594 ps (seed 1), slower.
- Seen with the cell as kept (benches/quad.sp on the working tree,
  typical, the kit's mismatch; `signoff sim signoff/slorq.toml quad
  --corner typical --samples 100 -j 3`, seeds 1 to 100, of which seeds 1
  to 30 are the quadrature_mismatch row's own):
  - seeds 1 to 30: samples 0.42 to 2.75 ps, mean 1.289 ps, sigma 0.550 ps,
    3-sigma figure 2.94 ps (the row's 4 ps; the aim of 3.3 ps met);
  - seeds 1 to 100: samples 0.22 to 2.75 ps, mean 1.256 ps, sigma 0.597
    ps, 3-sigma figure 3.05 ps (signoff's own line: "row
    quadrature_mismatch, met on the schematic: 3.045617 ps (at most 4) at
    typical, 3sigma of 100 samples").
  The row's own 30 (`signoff sim signoff/slorq.toml quad --corner typical
  --samples 30 -j 2`): "row quadrature_mismatch, met on the schematic:
  2.938799 ps (at most 4) at typical, 3sigma of 30 samples", the same
  samples as seeds 1 to 30 above. With 30 samples the 3-sigma figure
  scatters by about 0.3 ps from one draw to another (attempt 2): the
  100-seed figure is the steadier one.
- Where it comes from now (a development copy of the library with the
  mismatch switched off inside cml2cmos by a local MC_MM_SWITCH = 0, the
  deck as benches/quad.sp, 8 seeds): mismatch in every block but the
  buffers gives mean 0.574 ps, sigma 0.178 ps, 3-sigma 1.11 ps, against
  attempt 2's 0.84, 0.46 and 2.23 ps (10 seeds): the divider's part is
  about halved; the buffers' own sigma is the larger part now.
- Nominal devices (quadrature_corners; `signoff sim signoff/slorq.toml
  quad --corner X --samples 0`): 0.296, 0.289 and 0.224 ps at typical,
  slow and fast (quad_period_ps 501.90, 505.36, 497.92).
- Cost: a phase buffer draws i_buf_ma = 2.085 mA at typical (1.853 slow,
  2.258 fast; benches/div.sp) against 1.177 (1.110, 1.254): 0.91 mA more,
  about 8.2 mW more at typical for the five buffers (an estimate, the
  feedback buffer taken to draw what a phase buffer draws:
  loop.power_mw, 28.6 mW on the last whole run, was not rerun; about 36.8
  mW by this estimate, against 40 mW). Area: 177 um2 of MIM against 352,
  106 um2 of gate against 35 (80 of it the tail), 57 um2 of res_high_po.
  The pair loads the divider less than attempt 2's couplings did:
  div2_fmax_ghz = 7.5, 6.5, 10 at typical, slow, fast at 0.35 V peak a
  side (attempt 2's: 6.5, 5.5, 8 at 0.4 V); div8_fmax_ghz 6, 5, 7; the
  chain divides by 32 through the feedback buffer at every corner.
- Device voltages (benches/div.sp, the five buffers): vgs, vgd, vgb at or
  below vdd but for vgb 1.899 V at fast (the divider's output 0.01 V over
  1.89 V); vds_buf_v 1.859, 1.769, 1.952 V at typical, slow, fast: the
  outputs overshoot the supply by 0.06 V
  (docs/failures/device-voltage-beyond-rails.md). The gate-to-channel
  stress of attempt 2's dummy is gone with it.
- The kit's mismatch model varies the threshold only: the figures hold the
  threshold's part alone.
- Left open: the row is met (2.94 ps on its 30 seeds, 3.05 ps over 100)
  with about 1 ps of margin; the self-biased inverter is now the largest
  share of the buffer's sigma (its group alone 0.524 ps, the pair's 0.175,
  the output inverter's 0.162, seed 1), and a
  larger one costs current (about 0.5 mA a buffer for twice its area, not
  tried: the power estimate above leaves about 3 mW). The loop bench's
  power with these buffers and the noise budget's buffer stage
  (benches/noise_buf.sp reads a1, now the pair's output) were not rerun.

## Attempt 4 in the analog top: the Q-pair dummy against the second divider's new loads

- Seen: the whole sign-off run of 9a15b96 (`.ci/run` on a clean clone,
  2026-12-21), whose quad bench instantiates the feedback chain's second
  divider with rl = 4.5 um loads as the analog top does
  (docs/failures/pvt-div2-feedback-ff-hot.md), gave quadrature_mismatch
  3.40 ps (30 seeds at typical: mean 1.482 ps, sigma 0.640 ps) and a
  nominal spacing error of 0.608 / 0.754 / 0.300 ps at typical / slow /
  fast, against attempt 4's 2.94 ps and 0.296 / 0.289 / 0.224 ps, which
  were run with that divider at the default 2.5 um.
- Cause: the second divider's clock input loads the quadrature divider's I
  pair; its larger swing with 4.5 um loads moves that load (the clock
  devices' gate-drain capacitance), and the Q pair's dummy (W = 31) no
  longer matched it. The same deck at typical, nominal, the one line
  changed: 0.607 ps with rl = 4.5, 0.295 ps with the default.
- Fix: the dummy at W = 30 (a width sweep in analog/div2_cml.spice's
  header: 0.34 ps at 30, 0.61 at 31, 0.40 at 29). `signoff sim
  signoff/slorq.toml quad --corner typical --samples 30 -j 4` on the tree
  with it (schematic, 2026-12-21): 3.09 ps (mean 1.340 ps, sigma 0.582
  ps), within the 3.3 ps aimed at and the row's 4 ps; nominal (`--samples
  0`) 0.342 / 0.478 / 0.208 ps at typical / slow / fast.
  A development run of 100 seeds (`--samples 100 -j 3`, the same tree;
  seeds 1 to 30 equal the 30-seed run's): mean 1.263 ps, sigma 0.590 ps,
  3-sigma 3.03 ps, the largest single seed 2.90 ps.
