# cp: the enable net `run` past the 1.95 V rating at fast

- Seen: benches/cp_pulse.sp (`signoff sim signoff/slorq.toml cp_pulse
  --corner X`, the drawn pump's extraction, the PFD with its holders;
  2026-12-22) prints the largest |Vgs|, |Vgd|, |Vgb| and |Vds| over the
  pump's devices in its 21 runs: 1.893 V at typical, 1.799 V at slow,
  1.988 V at fast, the four terms equal to the digits printed. The rating
  the bench states is 1.95 V.
- Where: a development copy of the bench's fast deck (the same netlist,
  each of its transient runs followed by the largest and smallest voltage
  of every net of the bench's device list) gives the pump's net
  a_426_16215# between 1.777 and 1.988 V, 1.988 V in the runs at e = the
  bench's last error point (at each of the three presets). In the
  schematic (analog/cp.spice) that net is `run`, the NOR of enb and
  cal_hold (XMNR1, XMNR2, and XMPR1 / XMPR2 in series, 2 um each): it is
  high while the pump runs, and it is the gate of the switch drivers'
  enable devices (XMNG2, XMPG2, XMNG6, XMPG6, 6 um each, and their DN
  side), with drains on nets that swing with UP and DN. The devices on
  `run` whose other terminals sit at vss (its NOR's NMOS, the drivers'
  NMOS with their source at vss) then see its whole excursion: hence the
  four equal terms. The next nets are the PFD's switch lines up and dn
  (1.975 and 1.973 V) and one switch driver's input (1.987 V).
- Cause (read from the netlist and these figures): `run` is held high
  only through two series 2 um PMOS, against the gate-drain capacitance
  of some 24 um of driver gates and, in the drawing, 4.2 fF of wiring to
  a switch driver's node (C17 of the extraction); each UP or DN edge
  kicks it 0.1 V above the fast corner's 1.89 V supply.
- Fix: none made. A capacitance on `run` (a MOS gate to vss, as the
  feedback divider's clock input has now) or a stronger pull-up would hold
  it; either changes analog/cp.spice, the drawing (layout/cp.tcl) and
  signoff/cp.toml's LVS and DRC, and the pump bench, cp_pulse and the
  loop are to be rerun with it. Left open.
- Runs: the bench at the three corners and the development copy above
  (kept outside the project's files).

## Three attempts on a development deck (2026-12-22; not applied)

- Deck (development, kept outside the project's files): benches/cp_pulse.sp's
  circuit at fast (its netlist lines, the pump's extraction as signoff hands
  it to the pfd bench, rebuilt with `make build/layout/cp_ext.spice`, the
  bias block and the filter's schematics), preset 0.9 V, one transient of
  41 ns at e = -800 ps (and +800 ps for the last), trap, 5 ps steps; the
  largest and smallest voltage of `run` (net a_426_16215# of the
  extraction) and of its neighbours after 1 ns. The change of each attempt
  is made in a copy of the extracted netlist, not in analog/cp.spice or
  layout/cp.tcl.
  | attempt | run, largest / smallest (V) |
  |---|---|
  | none | 1.9881 / 1.8238 (the bench's 1.988 V) |
  | 1: an NMOS gate to vss on run, W/L = 6/1 (about 50 fF) | 1.9511 / 1.8391 |
  | 2: the NOR's two series PMOS (enb, cal_hold) at W = 4 in place of 2 | 1.9891 / 1.8366 |
  | 3: an NMOS gate to vss on run, W/L = 12/1 | 1.9322 / 1.8476 (e = -800 ps); 1.9321 / 1.8480 (e = +800 ps) |
- Read: a stronger pull-up does not help (the kicks are faster than the
  NOR's PMOS); a capacitance on run does, and 12/1 leaves 0.018 V of the
  rating. In the same runs the PFD's switch lines up and dn reach 1.973 V
  (and -0.046 V) whatever is on run: they are the gates of the pump's
  switch drivers, so the pump's four terms would then be set by up and dn
  at about 1.973 V, over the rating, until the PFD's output stage is
  within it (docs/failures/pfd-device-voltage.md).
- Fix to make (reported, not applied: the pump is drawn): an NMOS of W/L
  = 12/1 with its gate on run and its drain, source and bulk on vss, in
  analog/cp.spice and drawn in layout/cp.tcl; then signoff/cp.toml (LVS,
  DRC, its rows), the pump bench, cp_pulse and the loop rerun. run is a
  static enable, so its slower edges move only the enable's timing.
