# The feedback divider stops dividing at 85 C, 1.89 V (tt and ff)

- Seen: benches/div.sp at the ff process corner at 85 C and 1.89 V
  (development run of model/pvt.py on 24430cb's blocks, the pump's
  extraction and every other block's schematic; the div bench has ideal
  50 uA sources into each iref): its nominal point (4.0 GHz, 0.5 V-peak
  sine a side) prints "ERROR: at the nominal point a current measure
  failed, or fb is not at 125 MHz" and no figure. fb runs at 250 MHz
  (rising edges 7.259 and 11.253 ns apart by 3.99 ns, not 8 ns). At tt,
  85 C, 1.89 V the same: no figure, fb's first two rising edges 4.996 ns
  apart (6.536 and 11.532 ns), neither 8 nor 4 ns. The same deck divides
  at every other combination run (docs/pvt.md), 85 C at 1.71 V among them
  (tt: div2_fmin_ghz 0.5, ss: 0.25).
- Where (a scratch copy of the deck's nominal point, 40 ns, the nodes
  saved; same combination): the quadrature div2_cml divides (qi at
  2.0 GHz, 1.464 to 1.836 V); the second div2_cml, clocked by the first
  one's I pair, does not: its I pair fi sits at 1.653 to 1.676 V (23 mV)
  and follows its clock at 2.0 GHz, so its cml2cmos gives fck at 2.0 GHz
  and div8_tspc divides that by 8 as it should (q1, q2, q3 at 1.0, 2.0,
  4.0 ns; the separate div8_tspc of the deck on a 1 GHz pulse clock divides
  by 8: 8.0 ns). With a 2.0 GHz, 0.4 V-peak sine into the quadrature
  divider (same scratch deck): qi at 1.0 GHz, 1.439 to 1.857 V, and the
  second divider again does not divide (fi 1.653 to 1.674 V): it is the
  second divider's drive, not the frequency.
- Seen again on the present blocks (the phase buffers redrawn as a
  differential pair, analog/cml2cmos.spice): a development copy of the
  div bench's nominal point (22 ns; ff, 85 C, 1.89 V; the fast corner's
  header with temperature and supply set): fb's period 2.00 ns, fi 1.648
  to 1.684 V, following the 4 GHz clock (fi's period 0.25 ns); qi 1.425 to
  1.871 V, the second divider's clock gates (ckpi) 1.095 to 1.418 V about
  vb = 1.262 V, its tail node tm at 0.377 V.
- Cause: the second divider's own output swing. At ff, 85 C, 1.89 V (the
  res_high_po loads at their low corner, the devices hot) the swing that
  its 2.5 um loads give is too small to switch the other latch's data
  pair, so neither latch regenerates and fi only follows the clock. The
  runs below show the swing (tail current times load) as the lever: more
  load divides, a lower tail current needs more load by the same ratio.
- Attempts (development copies of the div bench's nominal point, 22 ns,
  ff, 85 C, 1.89 V unless said; the second divider's loads and tails
  alone varied through a scratch copy of div2_cml; "divides": fi's period
  1.00 ns and fb's 8.00 ns):
  | loads (um of res_high_po) | tails (units) | result | fi (V) |
  |---|---|---|---|
  | 2.5 (as drawn) | 25 | does not divide (fi 0.25 ns, fb 2.00 ns) | 1.648 to 1.684 |
  | 3.0 | 25 | does not divide (fi 0.33 ns, fb 2.59 ns) | 1.540 to 1.725 |
  | 3.5 | 25 | divides | 1.313 to 1.854 |
  | 4.0 | 25 | divides | 1.242 to 1.864 |
  | 4.5 | 25 | divides | 1.178 to 1.867 |
  | 4.0 | 18 | does not divide (fi 0.50 ns, fb 2.00 ns) | 1.640 to 1.688 |
  | 5.0 | 18 | divides | 1.328 to 1.869 |
  | 5.0 | 17.5 (W = 70) | divides | 1.344 to 1.869 |
  With 3.5 um at ss, -40 C, 1.71 V (the largest swing): divides, fi 0.909
  to 1.699 V; with 4.5 um there: divides, fi 0.772 to 1.683 V; with 4.5 um
  at tt, 85 C, 1.89 V: divides, fi 1.050 to 1.862 V.
- Fix: analog/div2_cml.spice gets a parameter rl, the length of its four
  load resistors, 2.5 um by default (the quadrature divider, xdivq, takes
  the default: its circuit is unchanged); the feedback chain's second
  divider (xdivf in analog/pll_analog.spice and in benches/div.sp) takes
  rl = 4.5. Its clock input is the default's, so the load on the first
  divider's I pair, which the Q pair's dummy matches, is as before. At the
  weakest end it divides with 22 % less load resistance (3.5 um divides,
  3.0 um does not).
- Confirmed at every combination and corner: "Runs after the fix" below.
- Not done here: benches/quad.sp instantiates its own second divider
  (`xdivf ... div2_cml`, the default loads); the quadrature rows run on it.
  It should take rl = 4.5 as the analog top does, and the quad rows be
  rerun then; that file is outside this change.
- Runs: `python3 model/pvt.py decks build/dev/pvt ff/85/1.89 tt/85/1.89
  --bench div` (2026-12-21, before the fix), the scratch decks above, and
  those listed below.

## Runs after the fix

- Commands (2026-12-21, the present tree with this change): `signoff sim
  signoff/slorq.toml div --corner typical|slow|fast`, and `python3
  model/pvt.py decks OUT COMBO --bench div --cells CELLS` for each of the
  twelve combinations, CELLS being the typical run's cells.spice (the
  blocks' schematics). Every run ended without an error and printed every
  figure; the nominal point (which checks fb at 125 MHz) divides by 32 at
  each. div2_fmin_ghz, div2_fmax_ghz and div2_amin_v are the quadrature
  divider's (the default loads), div8_fmax_ghz div8_tspc's on its pulse
  clock; schematic figures.

| combination | divides by 32 (nominal point) | div2_fmin_ghz | div2_fmax_ghz | div2_amin_v | div8_fmax_ghz |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | yes | 0.25 | 7.5 | 0.02 | 4 |
| ss, -40 C, 1.89 V | yes | 0.25 | 8 | 0.02 | 6 |
| ss, 85 C, 1.71 V | yes | 0.5 | 6.5 | 0.02 | 5 |
| ss, 85 C, 1.89 V | yes | 0.5 | 6.5 | 0.02 | 6 |
| tt, -40 C, 1.71 V | yes | 0.25 | 9 | 0.03 | 5 |
| tt, -40 C, 1.89 V | yes | 0.25 | 9 | 0.03 | 6 |
| tt, 85 C, 1.71 V | yes | 0.5 | 7 | 0.05 | 6 |
| tt, 85 C, 1.89 V | yes | 0.5 | 7 | 0.05 | 7 |
| ff, -40 C, 1.71 V | yes | 0.5 | 10 | 0.05 | 6 |
| ff, -40 C, 1.89 V | yes | 0.5 | 10 | 0.05 | 7 |
| ff, 85 C, 1.71 V | yes | 0.5 | 7 | 0.12 | 6 |
| ff, 85 C, 1.89 V | yes | 0.5 | 7 | 0.15 | 7 |
| signoff typical | yes | 0.5 | 7.5 | 0.04 | 6 |
| signoff slow | yes | 0.5 | 6.5 | 0.02 | 5 |
| signoff fast | yes | 0.5 | 10 | 0.05 | 7 |

- The quadrature divider's figures at signoff's corners are those before
  the change (typical 0.5 / 7.5 / 0.04, slow 0.5 / 6.5 / 0.02, fast 0.5 /
  10 / 0.05), and i_div2_ma moved by less than 0.0001 mA (2.56171 before,
  2.56167 after, typical).
- Other figures this moved (the same runs): with the second divider's
  larger swing on the feedback buffer's input, the buffers' largest
  device voltage (vds_buf_v, over the five; which buffer sets it was not
  read) went from 1.859 to
  1.869 V at typical, 1.769 to 1.780 V at slow, 1.951 to 1.959 V at fast
  (over the 1.95 V rating at fast before and after:
  docs/failures/device-voltage-beyond-rails.md); vgs_div2_v 1.397 to
  1.489 V at typical, all div2_cml figures within 1.95 V.
