# ssc: ph_adv and ph_n later than the first budget of 1.5 ns at the slow Liberty

- Seen: flow/constraint.sdc holds ph_adv and ph_n to 1.5 ns after fb's
  rising edge at the logic's port (the mode's interface: "a flop's
  clock-to-q in the logic plus wiring, under 1.5 ns"; an output delay of
  5.5 ns on fb's 7.0 ns, with the 0.2 ns uncertainty). OpenSTA on the
  placed block after clock-tree synthesis (4_cts.odb) at ss, 1.60 V,
  100 C: arrival 1.96 ns = the fb clock tree 0.94 ns + the register's
  clock-to-q 0.79 ns + the output buffer 0.23 ns; slack -0.66 ns (the
  flow's repair, with the 5 % derate, reported -1.45 ns after global
  routing). No register path of fb's domain fails. Routed (the diagnostic
  run of docs/failures/ssc-flow-antenna-diode-fb.md, the flow bench's
  OpenSTA with the 5 % derate): 2.52 ns at slow (clock tree 1.48 ns,
  clock-to-q 0.81 ns, output buffer 0.24 ns), slack -1.22 ns; 0.92 ns at
  fast, slack +0.38 ns.
- Cause: the clock tree of fb's domain (about 330 registers) is in front of
  the output registers; with a clock-to-q of 0.79 ns at the slow Liberty
  the first budget of 1.5 ns leaves 0.7 ns for the tree and the output.
- Not eased: the 1.5 ns was the interface's, and the stage's own need is
  its first step's fck edge (the 3rd rising edge of its 1 GHz clock after
  fb's, 2.5 ns or more after fb at the stage, analog/phsel.spice) less its
  setup: with the outputs on fb's rising edge the slow path (2.52 ns)
  leaves no margin to that read.
- Fix (attempt 1, a new interface): ph_adv and ph_n are
  registered once more on fb's FALLING edge (rtl/ssc_ctrl.sv: four flops
  after ssc_dsm's, cleared with fb's domain), half a period after the
  modulator forms them. They change 4.0 to about 6.5 ns after fb's rising
  edge and hold until the next falling edge; the stage reads them at slot 3
  after the NEXT rising edge (2.5 to about 3.3 ns after it). Margins with
  fb's shortest period (y = +4 at 4.096 GHz) and the fall's own
  displacement by the slot-3 step (rtl/ssc_ctrl.sv's header): setup 3.5 ns
  at slow (the 2.52 ns path), 2.0 ns against the flow's bound; hold 3.0 ns
  at slow, 1.1 ns with the fast corner's shortest path (0.66 ns, below)
  against the latest read (3.3 ns), 0.48 ns with no path at all. The
  cost: one feedback period more of latency (the fraction at fb edge n
  moves the feedback edge n+5: tb/ssc.py's DSM_LATENCY 5), four flops.
  The mode's bench at typical (model; docs/failures/ssc-depth-overshoot.md
  has its figures) read with latencies 3 to 7: the phase error less the
  modulator's own phase is least at 5 (peak-to-peak 115.4 / 92.2 /
  82.9 ps at 122 / 125 / 128 MHz, against 134.8 / 111.2 / 100.3 ps at 4
  and 131.0 / 106.9 / 98.8 ps at 6; the settled tracking error 10.8 /
  12.1 / 12.5 ps at 5, 30 to 31 ps at 4, 27 to 28 ps at 6).
  The constraint (flow/constraint.sdc): an output delay of 3.0 ns on fb's
  falling edge of its 7.0 ns (settled 4.0 ns after the fall, 3.8 ns for
  the path with the 0.2 ns uncertainty), a hold of 0 on that edge; the
  path from ssc_dsm's flops to the new ones is a half period of fb (3.5 ns)
  and is timed as such. The crossing check (tb/cdc_check.py) lists the new
  flops' domain, fb's falling edge, and their data and reset from fb's
  rising-edge domain as related (half-period) crossings: cdc_errors = 0.
  The real-number model (rtl/model/pll_analog_model.sv) asserts that the
  request changes only while fb is low and within 2.5 ns of its fall.
  OpenSTA on the placed block after clock-tree synthesis (4_cts.odb of a
  flow run of this logic and constraint, no wire parasitics, the 5 %
  derate): at ss, 1.60 V, 100 C the outputs settle 2.15 ns after fb's fall
  (tree 0.94, clock-to-q 0.79, output buffer 0.42 ns), setup slack
  1.65 ns; at ff, 1.95 V, -40 C 0.66 to 0.78 ns, hold slack 0.61 ns; the
  half-period path into the new flops: setup slack 2.19 ns, hold 3.88 ns
  at slow. Not run: the routed block's timing (the flow's router stop,
  docs/failures/flow-antenna-diode-pin-access.md, open there), so no
  routed slack of the new path is recorded.
