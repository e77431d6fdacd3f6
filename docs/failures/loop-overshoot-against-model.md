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

## Measured from the loop's record and block runs (second round)

Runs: a diagnostic copy of the previous loop deck (typical, band 7, code 8,
start at the old preset vt0 = 1.024 V, the first 200 ns, every element of
the filter, the pump's output devices and legs, the bias block's and the
oscillator's bias nodes saved; schematic), read per reference cycle with
meas.charge and a per-cycle reading of the record (phase error, charge,
mean vtune and frequency per reference period, and the fit of frequency
to vtune delayed by 0 to 7 cycles); the oscillator alone at fixed
vtune; the linear model (model/loop.py).

- Pump gain in the loop: 140.2 uA of charge per unit phase error (meas.charge
  gain, 21 cycles from -872 to -39 ps), offset -3.0 fC a cycle; 141.0 uA over
  the cycles beyond 300 ps. From the pump's own switches (their drain
  currents per cycle): the DN switch gives 178 uA per unit error (its pulse
  grows 1:1 with the error, 245 to 1077 ps, at 177 uA against the legs'
  204 uA), and the UP switch, whose pulse stays 206 ps wide, delivers more
  charge the longer the DN pulse before it: 45 fC at -39 ps to 84 fC at
  -872 ps, -35.5 uA per unit error. Cause: a long DN pulse pulls the pump's
  output (C2, 0.72 pF, plus the dump follower's input, about 0.6 pF behind
  its pass gate) down by about 0.1 V; the dump node and the UP side's
  source node (sp) do not follow in time, and when UP turns on, their
  charge is shared onto the output. In the diagnostic's third cycle (DN
  0.86 ns): the output fell from 0.973 to 0.824 V while the dump node rose
  from 0.970 to 1.025 V (the follower could not sink the UP current that
  the steering sends it) and sp from 1.071 to 1.113 V; UP then connected
  sp, 0.29 V above the output, to it. The PFD bench (fixed output voltage)
  does not see it. So the loop's pump gain is 0.70 of its nominal at these
  errors. (docs/failures/loop-pump-probe-balance.md: the probe is right.)
- The linear model with that gain and that extra load (Icp 140 uA, C2 1.32
  pF, KVCO 93.1 MHz/V, C3 total 0.77 pF): 25.9 % overshoot, 1.21 us (20.5 %,
  1.07 us at 200 uA and 0.72 pF). The gain and the pump's output load
  explain about 5 of the 31 points between 51 % and 20 %.
- Oscillator against vtune, per cycle (the per-cycle reading, the diagnostic's 22
  cycles): best fit with vtune one cycle late (66.5 MHz/V, 0.22 MHz rms
  residual; 85.7 MHz/V and 0.80 MHz with no lag). A lag of one reference
  cycle (8 ns), not the 50 ns that would give 49 % in the linear model.
- The pump, bias and oscillator over the first 200 ns: the pump's legs carry
  204 and 203 uA from t = 0 (en_cp high from the start: the operating point
  biases it; the 50 to 100 ns of loop-pump-enable-bias.md are after an
  enable edge, which this bench no longer has); the bias block is static
  (x 0.7076 V, vbp 1.110 V); the oscillator's tail settles from 3.51 to
  3.37 mA within 10 ns. The varactors' bias is what moves: vbh 1.483 V at
  0 to 10 ns, 1.481 at 50 ns, 1.521 V at 200 ns, vbl 0.99 to 1.016 V, all
  the while; the oscillator alone, from its operating point, lifts them
  by 0.08 V within 20 ns of the tank's start (vbh 1.502 V, vbl 1.013 V),
  and they come back to 1.426 V and 0.926 V by 500 ns (benches/loop_spur.sp
  mode 1 at vtune 0.97 and 1.05 V).
- The old start was not at lock: the preset's vt0 (1.024 V, read off the
  oscillator bench, which measures 5 to 11 ns after the tank's start, with
  the varactors' bias still moving) lies well above the deck's own lock
  voltage with the bias preset settled: the loop bench's first runs (this
  round) give 4001.31 MHz at a mean vtune of 0.961 V and 4000.27 MHz at
  0.948 V, so lock near 0.946 V. The old run therefore started with a
  frequency error as well as the phase step, while its varactor bias
  settled; the 51 % measured that sum. Starting at lock does not remove
  the overshoot (next section).

## From the lock voltage with a pure step (this round's bench)

- Run: benches/loop.py at typical, band 7, code 8, preset vt0 0.946 V (the
  bench's first run: 5 ppm from 4.0 GHz at it), the oscillator's varactor
  bias preset from its settling run, the first pair at -803.9 ps (a pure
  step), a development run of 0.32 us (LOOP_DEV_TSTOP_US; schematic). The
  phase error goes from -805 ps through zero at 0.16 us to +569 ps at
  0.31 us, still rising: at least 71 % overshoot, against 51 % from the old
  start and 20.5 % for the model. vtune falls from 0.946 to 0.684 V at
  90 ns and is back at 0.994 V at 0.31 us, where the oscillator runs at
  3.9977 GHz: 4.5 MHz below where it ran at 0.946 V at the start.
  charge_balance_pct 0.012 (the probe is right), pump_gain_ua 148.9.
- The oscillator against its own start curve (per-cycle reading, K 93.1 MHz/V
  through 0.946 V and 4.0 GHz): residual +0.4 MHz at 0.02 to 0.06 us, -2.1
  at 0.09 to 0.13, -6.7 at 0.17 to 0.20, -8.5 at 0.24 to 0.28 and -7.6 MHz
  at 0.28 to 0.31 us; best fit with vtune two cycles late (79 MHz/V, 0.92
  MHz rms). The oscillator's frequency depends on vtune's history over
  some 100 ns: a slow state inside the oscillator, which the linear model
  has no term for. It acts as a lag near the loop's crossover (1.5 to 2
  MHz), which is what a delay of about 50 ns or a pole near 2.7 MHz does
  in the linear model (49 %).
- Its seat: the varactors' gate bias. The oscillator alone (vco, coil and
  div2_cml load, the bias block, vtune from a source through 100 ohm,
  varactor bias preset from the settling run, typical) stepped from 0.97
  to 0.92 V: -4.7 MHz within the first 8 ns after the step (94 MHz/V),
  then 1.8 MHz more over the next 330 ns (-6.5 MHz in all; it drifted by
  -0.8 MHz in the 32 ns before the step too); vbh and vbl keep climbing
  from their preset (1.425 to 1.445 V, 0.928 to 0.955 V over 390 ns), so
  the bias string's own time constant is several hundred ns; and the
  varactors draw a DC current from vtune (1 to 5 uA) that depends on that
  bias. The same oscillator taken from 0.946 to 0.70 V for 100 ns and back
  (vtune forced): 4.0005 GHz before, 3.9790 GHz at 0.70 V, and 3.9991 to
  3.9985 GHz after its return, 1.5 to 2 MHz below its start at the same
  vtune, with vbh 11 to 17 mV and vbl 7 to 22 mV above their values before
  the excursion (part of it the string's own drift from its preset). In
  the loop the gates, held only through 20 kohm and the slow string, are
  also moved by vtune's 0.26 V excursion through the varactor capacitance,
  and vtune carries the tank's ripple (60 to 90 mV peak to peak).
- What is left after this round, measured: the pump's gain in the loop is
  0.70 to 0.75 of its nominal at errors beyond 100 ps (charge sharing from
  the dump node, above; a pump matter); and the oscillator's slow varactor
  bias (a drift of 6 to 8 MHz over the transient, and the DC draw on
  vtune; the oscillator's redesign of its varactor bias is for this). The
  linear model with the measured gain and load gives 25 to 27 %; neither
  the gain nor the pump's output load alone comes near 50 %.
- The whole run of this round's bench (same preset, tstop_s 1.326 us,
  1.336 us simulated, typical; schematic): peak +582 ps at 0.354 us (72.5 %
  of the 803.9 ps step), then a slow tail: +339 ps at 0.73 us, +110 ps at
  1.07 us, +4.8 ps at 1.31 us; not within 2 % of the step by the end, so
  meas.step gives no settling time and the bench no agreement figure;
  locked = 0 (403 ppm, 101 ps peak to peak over the last 32 cycles);
  phase_error_ps 42.5, spur_fft_dbc -62.96, spur_phase_dbc -69.54,
  power_mw 34.07; charge_balance_pct 0.025 (probe 4.937 pC, filter and
  oscillator input 4.936 pC, of which 2.70 pC into the oscillator's tuning
  input: 2.0 uA on average); pump_gain_ua 146.6 (156.6 for errors within
  150 ps). vtune ends at 1.002 V where it started at 0.946 V: the
  oscillator's curve sits 4.4 to 5.7 MHz below its start from 0.35 us to
  the end (per-cycle reading), and the loop's tail is it moving vtune by
  56 mV to make up for that: a frequency step of about 5 MHz inside the
  oscillator, on top of the phase step.
- With the oscillator's stiff varactor bias (the oscillator as committed
  during this round: gate resistors 3.9 um, a low-resistance bias string):
  the oscillator alone taken from 1.118 to 0.87 V for 100 ns and back
  returns to its start frequency within 16 ns (4.0015 GHz before and
  after; its bias nodes settle within about 20 ns). The loop (benches/
  loop.py, typical, band 7, code 8, vt0 1.128 V, 25 ppm from 4.0 GHz at
  it, first pair -806.1 ps, development run of 0.7 us; schematic): the
  phase error crosses zero at 0.26 us and peaks at +325 ps at 0.47 us (40 %
  of the step from zero; +266 ps at 0.69 us, still falling), against 72.5 %
  with the old oscillator and 20.5 % for the model. The oscillator now
  follows the per-cycle vtune with no lag (88.7 MHz/V, 0.18 MHz rms
  residual; its curve stays within 0.4 to 0.75 MHz of its start). Still
  there: the pump's gain (142.3 uA, 155.0 uA within 150 ps) and a DC draw
  of the varactors on vtune (0.94 pC in 0.69 us, 1.4 uA on average), which
  the pump supplies through a standing phase error of about 70 ps. The
  run's own meas.step figures (settle 0.61 us, overshoot 6.3 %) are not
  the step's: the record ends before the loop has settled, so its final
  value is not the final value. Not run: the whole stop time with this
  oscillator (the next run to make, with the preset from the
  characteriser).
- The whole stop time with this oscillator (`signoff sim
  signoff/slorq.toml loop --corner typical` with a preset given by hand:
  band 7, code 8, vt0 1.08 V (moved to 1.123 V by the first runs), 2.61 us
  after the step; the tree of commit 943f8ab; schematic): locked = 1 (1.4
  ppm, 1.0 ps peak to peak), static phase error 15.1 ps, power 27.36 mW;
  the transistors settle within 2 % in 1.412 us with 39.9 % overshoot,
  pump gain 142.7 uA (151.5 uA within 150 ps). The linear model at the
  same point (200 uA, 88.7 MHz/V, this filter with its 0.365 pF load, the
  tuning pole-zero pair) gives about 1.09 us and 21 %: the transistors
  overshoot about twice the model's, and the pump's gain on the step's
  long pulses (0.71 of nominal) alone explains only 25 % (the model at
  142 uA: 1.24 us, 24.6 %). The rest is to be looked for in the pump's
  charge sharing as a function of pulse width (the dump follower), which
  a linear gain does not hold.

## The pump's gain on a moving output (benches/cp_pulse.sp)

- Run: benches/cp_pulse.sp (new block bench: PFD, pump at code 13 from
  the bias block, loop filter, each phase error held for 5 reference
  cycles from a preset), `signoff sim` at typical, slow and fast;
  schematic. At the 0.9 V preset the charge per cycle over the error is
  0.69 to 0.79 of the pump's own DC current at every corner and every
  error from 100 to 800 ps, both ways (cp_gain_err_pct 30.2 / 28.6 / 30.7
  %); 0.69 to 0.82 at 0.6 V and 0.63 to 0.76 at 1.2 V. This matches the
  loop's 0.70 to 0.75 (typical) and 0.64 (slow).
- Cause: not the dump follower. With the follower replaced by an ideal
  dump = out (development deck, typical) the ratios stay at 0.70 to 0.78.
  The source node of the switched side (sp or sn, about 0.55 pF each: the
  75 leg cells' drains) follows out through the triode switch during the
  pulse and is reset through the dump node afterwards, so each pulse loses
  Q x C_sp / (C_out + C_sp), with C_out about 1.6 pF (C2 with the pump's
  own output load). Details, the attempts and their figures:
  docs/failures/cp-long-pulse-charge-sharing.md.
- For the model: the shortfall is close to a linear gain (at one preset
  and direction it moves by 0.04 to 0.12 between 100 and 800 ps, against
  a loss of about 0.25), and by its mechanism it holds for any pulse that
  moves out, short ones included (not measured below 100 ps). A linear
  gain of this size was already tried in the model (142 uA at code 8:
  24.6 % against 39.9 % on transistors); what the pump adds beyond it is
  that variation with the error. Not run: the model with an
  error-dependent pump gain.
- Not fixed in this round: analog/cp.spice is unchanged. Isolating sp and
  sn from out (switches working as cascodes) removed most of the loss on
  800 ps pulses in development decks with ideal bias levels (0.96 and
  1.06), but not on 100 ps pulses without new drivers, and the PMOS side
  cannot stay saturated at the top of the range (the pump's note).

- Later finding: the "about 1.4 uA" that the varactors seemed to draw from
  vtune is, in large part or whole, an artefact of the loop deck's device
  bypass (bypass=1): the same first-run deck with bypass=0 gives -0.1 uA
  (docs/failures/loop-static-phase-error-tuning-draw.md). That load also
  entered the transistors' step response here.
- With the loop deck's device bypass off (loop-static-phase-error-tuning-
  draw.md, "Fix made"), the characteriser on the bias block's currents,
  code 15 in every band and the phase step towards the middle of the
  range: settle_err_pct 7.9 / 16.6 / 2.0 and overshoot_err_pct 6.4 / 2.1 /
  0.26 at typical / slow / fast (the loop bench in signoff sim; extracted
  layout (pump), schematic (other blocks)): both agreement rows met at
  every corner in that run.
