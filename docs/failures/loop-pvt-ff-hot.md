# The transistor loop at ff, 85 C, 1.89 V does not lock from its preset

- Seen (a development run of the loop bench at that combination on the
  blocks before this change; its start is reproduced below): the loop
  bench's deck at the fast process, 85 C and 1.89 V (the
  whole characterisation there and the logic's pick on the model: band 12,
  pump code 14, vt0 1.1615 V after the first runs; the pump's extraction,
  every other block's schematic) ends at 25 ns with vtune out of the tuning
  range (`locked = 0`). Its record: the pump-current column icp reads
  -170 to -220 uA from about 2 ns, before any edge at the PFD; the
  feedback crosses vdd/2 rising at 11.00 and again at 11.52 ns, the
  reference at the PFD's input at 11.81 and again at 12.33 ns; icp then
  reaches -531 uA and vtune falls to 0.08 V.

## Cause

Two findings, from development copies of the closed-loop deck (the same
preset, the pump enabled from t = 0, no reference edge, run to 13 ns, the
nodes below saved; benches/loop.py's deck builder, its oscillator settling
run at vt0 first):

1. Nothing drives the pump before the first feedback edge. Up to 10.99 ns
   (read every 0.5 ns and about the first edge) up and dn stay within
   20 mV of 0 V and upb, dnb at vdd, the PFD's state nodes bu, bd at vdd
   and its reset rst low, en_cp at vdd, the pump's supply at 1.87 to
   1.91 V and its ground within 15 mV of 0 V, its bias line ib_cp at
   0.68 to 0.71 V, the VDD / VSS pads at 1.887 to 1.899 V. The record's icp column (the
   sum of the currents into the filter's input net) carries a ripple at
   8.000 GHz, twice the oscillator's frequency: 517 uA peak to peak, mean
   +0.10 uA over 3 to 10 ns. It is C2's displacement current: the filter's
   ground (vss_lf, on the oscillator's VSSA pair) moves 34 mV peak to peak
   at 2 f_osc and the pump's output net 17 mV against it. Read every 0.5 ns
   (four cycles of 8 GHz, so always at the same phase) the column gives
   -37, -110, -170, -182, -192, -201 uA at 0.5, 1, 2, 3, 5, 8 ns: the -170
   to -220 uA of the record are samples of that ripple, not a pump current.
   Its mean, what the filter integrates, is a tenth of a microampere.
2. The divider leaves its reset part-way through a high phase of its clock.
   rst_div crosses vdd/2 at 10.061 ns; the divider's clock fck falls at
   10.114 ns. div8_tspc's reset went straight to its three stages' Mn6, so
   X1's output q1 was pulled down for some 53 ps only and stopped at 1.21
   to 1.33 V (10.15 to 10.55 ns). q1 is X2's clock: at that level it
   clocked X2 part-way, q2 fell to a mid level and stayed at 0.93 to
   1.03 V from 10.7 to 11.6 ns, and X3, clocked at that level, toggled: fb rose at 10.998 and 11.527 ns and fell at 11.222 and
   11.748 ns, two pulses of 0.22 ns. This is the feedback's double edge.
   The reference's is the bench's: its first run takes fb's first two
   rising crossings as the divider's first two edges and places the
   reference a tenth of a period after each (11.80 and 12.33 ns) and its
   steady train from the second, so the reference follows the glitch. Every
   pair after that sees the feedback about 7.5 ns early: DN from then on
   (the -531 uA), and vtune leaves the range.

Why only here: whether the release meets the end of a high phase depends
on the clock's phase at the release, which the oscillator's start and
frequency at the combination set; at the three sign-off corners the loop
locks, so there the release fell elsewhere in the period. The fault is the
block's: a release within a few picoseconds of that point goes wrong (9
of 40 releases 1 ps apart in the runs below).

## Fix

analog/div8_tspc.spice: the stages' reset is retimed to ck. A small latch
(its header) lets rs, the stages' reset, fall with rstb at once (whether
the clock runs or not) and rise only while ck is low, and resolves a
release that meets the clock's rising edge within the high phase. So X1
always leaves its reset during a low phase and its next high phase is a
whole one. Twelve devices; 2.42 um of gate added on ck.

Attempt 1 (pull-up Mlp1, Mlp2 at 1 um, the keeper's Mkn1 at 0.42/0.15):
every release right at ff, 85 C, 1.89 V and the loop locked there (below),
but at the fast corner the div bench's div8_fmax_ghz fell from 8 to 6: on
its 7 GHz clock the latch never released (rl rose to 0.87 V in each low
phase and the keeper pulled it back in each high one). Attempt 2, kept:
Mlp1, Mlp2 at 2 um, Mkn1 at 0.42/0.5 (a weaker hold low): it releases at 7
and 8 GHz at fast (development copy of the bench's part 2), and the bench
gives 8 again.

## Runs

- Block alone (development deck: div8_tspc, ck a 1 GHz pulse of 60 ps
  edges through 100 ohm with 15 fF, fb into 35 fF, rstb released through
  1 kohm with a 100 ps edge, each stage's y preset to 0 V as the loop bench
  does; ff, 85 C, 1.89 V, the fast corner's header with temperature and
  supply set; one copy per release time in one run; schematic):
  | block | releases | wrong | first rising edge after the release |
  |---|---|---|---|
  | before | 50, 20 ps apart over one period | 0 (one first period 8.018 ns) | 0.90 to 3.90 ns |
  | before | 40, 1 ps apart, 3.600 to 3.639 ns | 9 | 0.88 to 3.90 ns |
  | attempt 1 | 50, 20 ps apart over one period | 0 | 3.46 to 4.44 ns |
  | attempt 1 | 40, 1 ps apart, 3.080 to 3.119 ns (where the first edge moves by a clock period) | 0 | 3.45 to 4.45 ns |
  | attempt 2 (kept) | 50, 20 ps apart over one period | 0 | 3.44 to 4.42 ns |
  | attempt 2 (kept) | 40, 1 ps apart, 3.095 to 3.134 ns (where the first edge moves) | 0 | 3.43 to 4.43 ns |
  | attempt 2, typical (tt, 27 C, 1.8 V) | 50, 20 ps apart | 0 | 3.51 to 4.49 ns |
  | attempt 2, slow (ss, 85 C, 1.71 V) | 50, 20 ps apart | 0 | 3.65 to 4.63 ns |
  | attempt 2, fast (ff, -40 C, 1.89 V) | 50, 20 ps apart | 0 | 3.42 to 4.40 ns |
  | attempt 2, ss, -40 C, 1.71 V | 50, 20 ps apart | 0 | 3.65 to 4.63 ns |
  "Wrong": a first period more than 20 ps from 8 ns, or a high or low
  pulse under 3.9 ns. The wrong ones before: first periods of 8.030,
  7.939, 8.031, 4.707, 0.575, 0.559, 4.792, 8.020 and 0.528 ns, pulses down
  to 0.21 ns, the double edges 0.53 to 0.58 ns apart as in the loop. With
  the repair every release gives a whole first period (8.000 ns) and the
  first edge on one of two clock edges (in this deck, y preset; in the
  analog top with y floating a release shortly before a rising edge of ck
  still gave a short first period or extra edges in 3 of 20 releases:
  docs/failures/loop-divider-first-period.md). Not explained: the first copy of
  some runs sits apart from its neighbours (next to the point where the
  first edge moves it took the later edge; in the slow runs its edge came
  20 ps before theirs on the same clock edge); its period is whole too.
- Loop deck, development copy as above with attempt 1: rs rises
  at 10.265 ns, inside the low phase (10.114 to 10.608 ns); q1 stays at
  1.83 to 1.93 V until ck rises; fb's first rising edge at 13.908 ns and no
  other before 21.939 ns.
- Block benches at ff, 85 C, 1.89 V (`signoff sim signoff/slorq.toml BENCH
  --corner fast --at temp=85 --at vdd=1.89`; schematic blocks, the pump's
  extraction; 2026-12-22):
  - pfd (unchanged block): reset_pulse_ps 254.7, dead_zone_ps 0,
    monotonic 1, slope_zero 1.011, gain_err_pct 1.54, cp_slope_ratio
    1.074, q0_c15_worst_fc 10.54, up_dn_skew_ps 0.51, fmax_mhz 1000.
  - retime (unchanged): window_pos_ps = window_neg_ps = 481.2,
    q_lock_max_v 0.0016, q_out_min_v 1.886, q_tcq_ps 162.3.
  - div before the repair: i_div8_ua 67.17, div8_fmax_ghz 8,
    div2_fmax_ghz 7, vds_buf_v 1.916; after (attempt 2): i_div8_ua 67.25,
    div8_fmax_ghz 8, div2_fmax_ghz 7, vds_buf_v 1.916; the nominal point
    divides by 32 in both.
  - cp: not run at this combination (the pump is unchanged; the
    characteriser's pump runs inside the loop run below measured it there:
    at code 15 UP 488 to 504 uA and DN 475 to 483 uA on a moving output).
- div at signoff's corners after the repair (attempt 2; `signoff sim
  signoff/slorq.toml div --corner typical|slow|fast`): i_div8_ua 62.43 /
  60.91 / 63.27, div8_fmax_ghz 6 / 5 / 8 (as before the repair), every
  figure printed; attempt 1 had given div8_fmax_ghz 8 -> 6 at fast. quad
  (`... quad --corner X --samples 0`): spacing_err_ps 0.342 / 0.477 /
  0.208, row quadrature_corners met at each (4 ps). The quadrature
  mismatch row (30 samples) was not run.
- The loop at ff, 85 C, 1.89 V (`make loop-pvt COMBO=ff/85/1.89`, the whole
  characterisation there: bw 2.03 to 3.07 MHz, margin 55.0 deg, lock
  7.55 us on the model; band 12, code 14, vt0 1.1611 V after two first
  runs, 1.5 ppm from 32 fref): locked, phase_error_ps 21.20, pe_pp_ps 6.16,
  spur_fft_dbc -76.96, spur_phase_dbc -77.50, spur_dbc -76.54, power_mw
  47.75, settle_us 0.804 (settle_err_pct 3.87), overshoot_pct 22.4
  (overshoot_err_pct 9.92), gain_est_ratio 0.887, pump_gain_ua 418.8,
  fb_first_period_ns 7.998 (the feedback's first edge 13.91 ns after a
  release at 10 ns), 31 minutes (7 of characterisation on two ngspice
  runs, 22 of closed loop at 5.34 ms a point). Attempt 1 gave the same
  figures within 0.05 dB and 0.01 ps (docs/pvt.md). The pump's extraction
  and every other block's schematic; records in docs/pvt.md.
- With the repair the loop also locks at ss, -40 C, 1.71 V and at tt,
  27 C, 1.8 V (the same way; docs/pvt.md has their figures and costs).
- Open: benches/div.sp and benches/quad.sp read device voltages from a
  list of each device's nets; the latch's twelve devices are not in that
  list, so their voltages are not read. The logic's real-number model of
  the divider (rtl/model/) keeps its own view of the first period after
  rst_div; not looked at here.

## The bench's part

benches/loop.py's first run took any two rising crossings of fb as the
divider's first two edges, so it placed the reference on the runt and
the run went on to a verdict of `locked = 0` with vtune out of range. It
now checks the first period against N cycles of the oscillator's mean
frequency over the same run, within 10 % (check_first_period; tests in
tests/test_loop_deck.py: 8 ns passes at 4.0 GHz, a 0.53 ns runt, half and
twice the period, swapped edges and garbled inputs fail), and stops with
the figures where it lies outside.
