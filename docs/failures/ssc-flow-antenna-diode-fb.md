# flow: detailed routing stops on an antenna diode with the mode's logic

- Seen: `python3 flow/flow_bench.py` (one core) on the logic with the
  spread-spectrum mode, twice (the first version of ssc_ctrl, and the one
  with rtl/ssc_add.sv): the flow exits in 5_2_route after its post-routing
  antenna repair ("Inserted 1 diodes"; the first run 2), in the second
  detailed_route: an assertion in drt::io::GuideProcessor::coverPins
  (`__n < this->size()` on the pin-access vector), signal 6. Global
  routing's repair had also put a diode (ANTENNA_1) on net fb, the
  feedback clock's input, which now feeds about 330 registers (about 10
  before the mode).
- Cause: the one recorded in docs/failures/flow-antenna-diode-pin-access.md,
  open there: the detailed router reuses the pin access computed before
  global routing (-no_pin_access in flow/config.mk), and a diode inserted
  after it has none. With PLACE_DENSITY 0.36 instead of 0.38 (a copy, the
  first version of the logic) routing ended, and the flow bench failed on
  OpenSTA at slow ("Warning 1648: ... 6_final.spef ..., instance
  ANTENNA_1:DIODE not found"), as that note records for the router's own
  pin access.
- Diagnostic run (a copy with SKIP_ANTENNA_REPAIR = 1 and
  SKIP_ANTENNA_REPAIR_POST_DRT = 1 added to flow/config.mk: no diode, the
  antenna violations left in; not a configuration to keep): the flow bench
  ran to its end, its timing exceptions all accepted: setup slack -1.224 /
  0.375 ns and hold slack 0.289 / 0.107 ns (slow / fast), 0 route
  violations, 5595 cells, 58,745 um2, utilisation 24.3 %. The failing
  setup paths at slow are the outputs ph_adv and ph_n alone
  (docs/failures/ssc-ph-output-timing.md: 2.52 ns after fb's edge against
  1.5 ns); fb's register paths meet with 0.81 ns (u_ssc.u_prof.acc[16]),
  clk's with 0.40 ns.
- Fix (2026-12-22, flow/config.mk and flow/flow_bench.py): the detailed
  router computes its own pin access, and the bench times a netlist that
  it writes from the final database 6_final.odb with every instance of a
  cell that has a signal pin (the diodes kept), checked against the
  database, 6_final.v and the SPEF before timing; every antenna repair
  runs and OpenSTA's warnings still fail the bench
  (docs/failures/flow-antenna-diode-pin-access.md gives the details).
  `python3 flow/flow_bench.py` (one core) on the tree, with the mode's
  later constraints (ph_adv and ph_n registered on fb's falling edge,
  flow/constraint.sdc), the second of two runs: the flow inserted 3
  diodes (fb among their nets), routed with 0 violations and the bench
  ended with every row: setup slack 0.368 / 2.767 ns and hold slack
  0.467 / 0.118 ns (slow / fast), 5600 cells, 59,169 um2, utilisation
  24.3 %, every exception accepted, in 20.2 minutes. The worst setup path
  at slow is now on clk (u_apb.u_regs.prdata[10]); fb's worst is 0.81 ns
  (u_ssc.u_prof.acc[28]). ph_adv and ph_n (report_checks to those ports
  alone, in OpenSTA on that run's timed netlist, 6_final.sdc and SPEF):
  setup slack 1.07 ns at slow (ph_n[1]) and 2.77 ns at fast, hold slack
  2.18 / 0.77 ns.
  Before it, flow/run_flow.sh alone with the repair (one core, 19.0
  minutes) on the earlier tree (the old 1.5 ns budget of ph_adv and ph_n),
  its outputs then timed by the bench's steps after the flow: routing
  ended (2 diodes, on fb and u_ssc.qs_word[10]), setup slack -1.234 ns at
  slow, on ph_n[0] alone as expected.
