# loop: the transistor loop overshoots far more than the linear model

- Seen: after the preset step (feedback 0.87 ns ahead at the first pumped
  cycle, band 7, code 8, typical), the transistor loop's phase error
  overshoots to about +400 ps: 51 % of the 0.8 ns step, peak at 0.35 us;
  it settles within 2 % in 1.071 us (`python3 -m meas.step` on the loop
  run's record, --step-ps 800 --t0-ns 27.5; schematic). The linear model
  with the gains measured at the same corner (Icp 200 uA, KVCO 93.1 MHz/V
  at the locked vtune from benches/loop_spur.sp, the filter of
  analog/lf.spice with 0.3 pF on vtune) gives 20.3 % at 0.41 us and
  1.073 us (`python3 -m model.loop --icp-ua 200 --kvco-mhz-v 93.1 --n 32
  --r1-kohm 13.96 --c1-pf 27.28 --c2-pf 0.726 --r3-kohm 9.26 --c3-pf
  0.724`; model): the settling agrees, the overshoot does not.
- The filter was designed with a planning KVCO of 120 MHz/V; with the
  measured 93.1 MHz/V the model's bandwidth falls from 2.50 to 1.95 MHz
  and its margin stays at 60 deg, so the gain alone does not explain an
  overshoot of 51 %.
- Cause: not found yet. Candidates to be measured by the model bench:
  KVCO along the excursion (vtune falls to 0.74 V, where band 7's slope
  is 57 to 80 MHz/V against 93 at lock), the pump's gain at short and long
  pulses (219 against 188 uA on the pfd bench), the varactors' load on
  vtune (the 4.0 GHz ripple on vtune is about +-50 mV), and the dump
  node's recovery after long pulses.
- Rows: model_agrees_settling and model_agrees_overshoot (pending).
- Also for the pump-current table: with the measured KVCO, code 10
  (250 uA) restores the 2.4 MHz bandwidth on band 7 (model: 2.42 MHz,
  60.8 deg).
- Two more pump codes on the same bench, same corner and preset (runs in
  copies of the project on this commit's circuits, `signoff sim
  signoff/slorq.toml loop --corner typical`, schematic; `python3 -m
  meas.step ... --step-ps 800 --t0-ns 20`): code 10 (250 uA) locks
  (pe_pp 17.7 ps, 67 ppm) with 46.7 % overshoot and settles in 1.283 us;
  code 12 (300 uA) overshoots 71.3 %, settles in 1.363 us and is not
  locked at 1.6 us (pe_pp 28.9 ps, 113 ppm). A wider bandwidth does not
  lock sooner here: the tail after the overshoot is the slow mode of the
  filter's zero (R1 C1, 0.42 MHz), which the model has too. Code 8 stays
  the typical preset, and the loop's stop time stays 1.6 us.
