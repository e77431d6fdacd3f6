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
  OpenSTA reads. It stayed open: a flow that inserted antenna diodes
  broke here; that placement inserted none.
- The cause removed (2026-12-22, with the spread-spectrum mode's logic,
  which put diodes on fb at 0.38 too: docs/failures/ssc-flow-antenna-diode-fb.md):
  1. flow/config.mk: the detailed router computes its own pin access
     (DETAILED_ROUTE_ARGS without -no_pin_access), so a diode that an
     antenna repair inserts after the earlier pin access has access points.
     Every antenna repair of the stock flow runs.
  2. flow/flow_bench.py: the netlist it times is no longer 6_final.v (the
     flow writes it with -remove_cells [find_physical_only_masters], the
     diodes among them, while 6_final.spef keeps each diode's pin on its
     net). The bench writes its own, 6_final_timed.v in its work folder, in
     OpenROAD from the final database 6_final.odb with every instance of a
     cell that has a signal pin; only fill and tap cells (no signal pin, no
     Liberty cell) are left out. It checks that netlist before timing: each
     cell's count equals the database's, every instance of 6_final.v is in
     it with its cell, what it has beyond them is physical-only cells, and
     every instance that the SPEF's nets connect is in it. OpenSTA's
     warnings stay failures (a "not found" fails the bench as before).
     The exceptions check reads the same netlist.
- Figures: `python3 flow/flow_bench.py` on the tree (NUM_CORES unset: one
  core), 2026-12-22, twice (the second after an edit of rtl/ssc_ctrl.sv):
  the flow inserted 2 diodes in global routing and 1 after detailed
  routing (on pwdata[18], fb and ssc_run); routing ended with 0
  violations; 6_final_timed.v held all 5600 instances of the SPEF (3
  diodes beyond 6_final.v); no warning at either corner; every exception
  accepted. The second run: setup slack 0.368 / 2.767 ns and hold slack
  0.467 / 0.118 ns (slow / fast), 5600 cells, 59,169 um2, utilisation
  24.3 % (the first: 0.372 / 2.766 and 0.464 / 0.118 ns, the same cells
  and area). The whole bench took 20.2 minutes (the first 20.0); the flow
  19.7 (5_1_grt 221 s, 5_2_route 888 s), of which pin access about 3
  minutes before global routing and at the start of each of the two
  detailed_route runs.
