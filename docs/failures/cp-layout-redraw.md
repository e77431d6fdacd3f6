# layout cp: the redraw for the cascode-switched pump, what failed on the way

The drawing of the earlier pump did not match the new analog/cp.spice (LVS
failed), so layout/cp.tcl was redrawn with a placement and track/channel
router written for this block. Figures are Magic's flat extraction against
analog/cp.spice with netgen and the kit's setup (shorted dummies dropped,
as the sign-off drops them), Magic drc(full) and the kit's KLayout deck.

- First full routing of the redraw: 3 nets unrouted (dump, g1, g2). Cause:
  the keep-out around each MIM's plate stubs admitted no net, not even the
  stub's own, so no column could leave the stub's metal2 piece. Fix: a
  stub's keep-out admits its own net.
- Then LVS: 238 devices and 121 nets in the layout against 240 and 105.
  Causes and fixes, in the order found:
  - via1 cuts missing from the GDS over whole regions (the left column's
    upper part, the right column's upper part): those regions' y origins
    came from centring on other rows (off the 5 nm grid), so a via1 drawn
    as centre +-0.13 um came out 0.26 x 0.255 um and got no cut. Fix: every
    via's centre on the 5 nm grid, the two centred regions' origins on a 10
    nm grid.
  - The vpl regulator's input pair (own well, body tp) on vdd: its well
    touched the drive's vdd well. Fix: 1.4 um of space (the pair later
    moved to the right column's top, 1.4 um from the wells below).
  - A tap rail with no device terminal on it (the PMOS row of the gate-line
    switches) left its well floating: the tap's li reached the rail's
    metal2 only through the terminals' contacts. Fix: li-to-metal2 ties
    along every rail, about every 3 um, clear of the band's terminals.
  - onb0 open: a trunk's drop lengthened the piece as it stood before an
    earlier column had lengthened it, so the track stopped short of the
    drop. Fix: the router takes the piece as it stands at each commit.
  - A vdd piece that no vdd column crossed (the vph follower's drain) and
    the dump MIM's bottom plate (vss) were unconnected (supplies are not
    routed). Fixes: such pieces are lengthened to the nearest supply
    column; a vss column runs from the output band's vss track into the
    dump MIM's plate.
  - A MIM top plate's stub lost its via3 where a via2 was drawn over it and
    the router's via2 abutted it. Fix: the via3 0.7 um below the via2, and
    the stubs on the routing grid so the router's column is the stub.
  - The cal_hold switches XMG1n/p, XMG2n/p, XMG3n/p were not drawn at all.
    Fix: XMG3 and XMG1 in the output rows (out stays on its one track),
    XMG2 in the follower's rows.
  - The Miller capacitors were two 17 x 30 um MIMs each against one 32 x 32
    um in the schematic (property errors w 17 against 32). Fix: one 32 x 32
    um MIM each, drawn in place (the kit's generator stops at 30 um).
  After these: 240 devices, 105 nets, circuits match uniquely.
- KLayout deck after LVS matched: capm.2b_a (the top stub's metal3 within
  1.2 um of the bottom plate; fix: its via3 1.5 um above the MIM), nwell.2a
  (wells of one net 0.2 to 1.2 um apart at the regions' seams, and the tp
  well 1.2 um from the core's vdd well; fix: wells of one net joined across
  such gaps, the tp rail shortened), via2.2 (the router's via2 abutting a
  stub's). 0 errors after the fixes.
- Floor plan: 177.6 x 183.6 um (32,607 um2) at the first clean build. The
  divider's resistors (each now two series halves of l = 25) moved below
  the follower, the right column 5 um narrower, the tp pair out of the left
  column, the follower just above the resistors: 172.6 x 178.0 um (30,726
  um2). The PMOS legs' keepers, first in the right column (each sp_k went
  out of the core on a metal4 trunk of about 90 um), moved into a row over
  the PMOS main array: 172.6 x 179.5 um, 30,987 um2, over the 30,000 um2
  aim by 3 %.
- Shorts met while moving things: gud with guo (a drive line's metal2
  landing at its bar's level lay on another drive line's track in the
  drive region; fix: the landing is the metal3 column's end on the metal4
  piece's via3, no metal2); vpl with vdd (a trunk at y 179.2 over the vdd
  strap; fix: trunks at least 1.4 um from the cell's edges) and the Miller
  MIMs' stubs landing in a band (fix: each MIM moved by up to 2 um until
  its stubs clear every band and both supply straps).
- The sign-off's Magic run then found LU.3 (51 markers, p-diffusion more
  than 15 um from an n-tap) at the upper ends of the third PMOS main row:
  the band below it had its vdd rail on its lowest tracks, 15.25 um from the
  row's far end. Fix: that rail on the band's middle tracks (13.75 um and
  14.25 um to the two rows' far ends). `signoff run signoff/cp.toml --only
  drc,lvs`: both pass.

## Still open: the drawn pump's zero-error charge and the slow corner's gain ratio

- Seen on the extraction of the 30,987 um2 build (`signoff sim
  signoff/slorq.toml pfd --corner X`): q0_c15_worst_fc 17.49 / 11.74 /
  13.17 fC at typical / slow / fast (q0_c15 at 0.5 / 0.9 / 1.3 V, typical:
  -11.49 / -14.57 / -17.49 fC; DN wins), against the +-5 fC target; the
  schematic pump with the same PFD (reset pulse 298.6 ps) at typical:
  -1.68 / -4.60 / -7.51 fC. `signoff sim signoff/slorq.toml cp_pulse`:
  gain ratio at 0.9 V +100 / -100 / +300 / -300 ps 0.980 / 0.985 / 0.964 /
  0.953 typical, 0.954 / 0.971 / 0.949 / 0.931 slow (the slow +-300 ps
  points outside 5 %), 0.987 / 0.980 / 0.970 / 0.962 fast. The pump bench
  (`signoff sim signoff/cp.toml pump`) meets pump_compliance:
  range_err_pct 1.448 / 4.250 / 1.667 %.
- Run that located it: the pfd bench's code-15 zero-error run alone
  (typical, out at 0.9 V) on that extraction, with groups of wiring
  capacitors taken out: all in, -14.57 fC; without the four drive lines',
  -10.14; without guo's and gud's only, -10.20; without gdo's and gdd's
  only, -14.07; without out's, -14.13; without the legs' drains' (sp_k,
  sn_k), -10.65. So the PMOS lines' wiring (guo 42.9 fF, gud 37.5 fF in
  the extraction; gdo 66.6, gdd 69.7 fF, most of it the finger metal1 of
  the w = 60 pull-ups against vnh, costs only 0.5 fC) and the legs' drains'
  wiring (sp3 276 fF, most of it to vdd) give about 4.4 and 3.9 fC of the
  10 fC shift; out's own wiring (94.7 fF) and the PFD's lines do not.
- Not fixed yet. One attempt measured as wiring only (not simulated): the
  NMOS lines' PMOS finishers moved beside their drivers took gdo from 66.6
  to 64.3 fF and gdd from 69.7 to 63.6 fF, a part that costs little charge.
  What is left: shorter PMOS drive lines (the bars over 90 fingers and the
  tracks from the drivers), sp/sn tracks kept off the vdd rails' neighbour
  tracks, or drivers re-balanced for the drawn loads (a change of the
  schematic, not made).
