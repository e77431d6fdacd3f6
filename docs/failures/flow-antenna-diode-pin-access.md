# The flow stops in detailed routing on an antenna diode (DRT-0218)

- Seen: the whole sign-off run of 9a15b96 (`.ci/run` on a clean clone,
  2026-12-21): the flow bench exited 1, "[ERROR DRT-0218] Guide is not
  connected to design for net net61", after "Pin ANTENNA_1/DIODE not
  covered by guide" warnings; the seven flow rows gave no value. The
  logic's netlist had changed with the register map's regenerated reset
  values (the pump table); the flow had passed on the logic before it.
- Cause (read from the log and flow/config.mk): global routing's antenna
  repair inserted a diode (ANTENNA_1) after the pin access that the flow
  computes before global routing; the detailed router is told to reuse
  that pin access (-no_pin_access, kept for the run time), so the diode's
  pin had no access points and its net's guides did not reach it.
- Fix: PLACE_DENSITY 0.38 (0.40 before): `signoff sim signoff/slorq.toml
  flow --corner typical` on the final tree, 2026-12-21: every flow row met,
  setup slack 1.161 / 3.386 ns and hold slack 0.294 / 0.106 ns (slow /
  fast), 0 route violations, 1708 cells, 20,592 um2, utilisation 26.58 %.
  This avoids the diode on this netlist; it does not remove the cause.
- Tried, not kept: the router's own pin access (DETAILED_ROUTE_ARGS
  without -no_pin_access) at 0.40, on the same tree: detailed routing
  ended, but the bench failed on OpenSTA at slow ("Warning 1648: ...
  6_final.spef ..., instance ANTENNA_1:DIODE not found"): the diode's
  parasitics reach the SPEF without the instance in the netlist that
  OpenSTA reads. Open: a flow that inserts antenna diodes still breaks
  here; with this placement none is inserted.
