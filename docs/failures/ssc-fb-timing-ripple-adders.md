# ssc: the modulator's and the profile's paths beyond fb's period

- Seen: the flow (flow/flow_bench.py, one core) on the first ssc_ctrl:
  repair_timing at clock-tree synthesis, slow Liberty (ss, 1.60 V,
  100 C), fb timed at 7.0 ns: 125 endpoints with setup violations, worst
  slack -7.76 ns at u_ssc.u_prof.acc[27] (after repair; -7.99 ns before);
  at the typical Liberty the same path (u_prof.pos to u_prof.acc) arrived
  at 7.31 ns, slack -0.09 ns. The run then stopped in detailed routing on
  an antenna diode (docs/failures/flow-antenna-diode-pin-access.md).
- Cause: every `+`, `-` and `<` of the profile and the modulator was
  synthesised as a ripple of full adders (24 to 31 in series, about 0.4 ns
  each at typical and 2.1 times that at slow), and the profile chained
  three 16-bit comparisons and a subtraction (P - 1) into its 31-bit
  add-or-subtract in one cycle. The mode's arithmetic in clk (the
  division's trial, the midpoint: two 31-bit subtractions in one cycle)
  was built the same way.
- Fix: rtl/ssc_add.sv, a Kogge-Stone parallel-prefix adder (5 levels for
  24 bits, 6 for 32), for the three accumulators, the profile's step and
  counter, the division's trial and the midpoint (now two cycles, one
  subtraction each); each prefix level a kept wire, since the flow's
  full-adder extraction (extract_fa) otherwise rebuilt the carries as
  chains of full and half adders (second attempt: 13.2 ns at slow from the
  profile's phase register to acc[29]; the look-ahead counter became a
  chain of 14 half adders, 6.3 ns). The profile's decisions are a
  registered phase (rise, fall, dwell) and equalities of its counter with
  H, 2H and P, its step operand and carry-in registered with the phase;
  the modulator's input is the profile's register in both modes (no
  selection before its first adder); alpha_peak a table of the 11 codes.
  The modulator's latency and every bench figure are unchanged
  (tb/run_dsm.py: 16 cases, 0 failures).
- Figures after the fix (flow_bench, one core): repair_timing at clock-tree
  synthesis, slow Liberty: 23 endpoints with setup violations before
  repair, 4 after (the outputs ph_adv, ph_n: docs/failures/ssc-ph-output-timing.md);
  every register path of fb's domain met, the least slack 1.41 ns
  (u_ssc.u_prof.acc[16], OpenSTA on 4_cts.odb at ss 1.60 V 100 C).
