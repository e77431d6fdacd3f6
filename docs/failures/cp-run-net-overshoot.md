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
