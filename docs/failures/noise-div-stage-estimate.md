# noise: every divider and buffer stage taken as one buffer stage, driven from one side

- Seen: in `signoff sim signoff/slorq.toml noise --corner slow` (schematic,
  the tree before this change) the budget gave rj_ps = 1.1508 ps against
  the row's 1.5 ps, of which rj_div_ps = 1.0559 ps, the largest term by
  three times: the dividers' and buffers' share stood above the pump, the
  bias and the oscillator together.
- Cause: that term was not any stage's own simulation. benches/noise_buf.sp
  ran .noise on one cml2cmos at its switching point and the budget took
  every stage of the feedback path (the second div2_cml, its buffer,
  div8_tspc's three stages: five) and of the output (the quadrature
  div2_cml and the phase buffer: two) as that stage, with four slips:
  - the gain came from an ac source on inp alone (0.2711 V/V at slow),
    half the gain that a resistor-loaded pair driven from both sides has
    (0.5415 V/V per differential volt in the same corner, benches/noise_stage.sp);
  - the slope was that gain times a sine of an assumed 0.26 V a side at
    the stage's signal frequency (1.63 V/ns at 1 GHz), not the stage's
    input in a run: the feedback buffer's input pair crosses at 8.40 V/ns
    (fi - fib, benches/noise_div.sp at slow), the phase buffer's at 7.12
    V/ns, the CMOS stages' clocks at 12 to 14 V/ns;
  - the TSPC stages, whose clock is a rail-to-rail CMOS edge, were given
    the buffer's input swing;
  - the decks were biased by ideal 50 / 100 / 20 uA sources where the loop
    has the bias block's currents (at slow 43.3 / 86.5 / 17.3 uA into the
    divider's, the oscillator's and the pump's diodes), and
    benches/noise_osc_op.sp weighted the varactor gates by 6 and 8 units,
    where the oscillator has 16 and 11.
- Fix: each stage its own term (model/noise.py, header "div"): one
  transient of the analog top's divider chain and phase buffers on the
  bias block at the corner (benches/noise_div.sp), driven at the
  oscillator's own level and amplitude; each stage frozen where its input
  launches its edge (benches/noise_stage.sp, both inputs of a pair driven,
  the stage's own gain and noise); the feedback stages shaped by |T|^2,
  the phase buffer unfiltered, the quadrature divider by |1 - T|^2 and
  |T|^2 on its two parts. The oscillator's and the pump's decks take the
  bias block's currents at the corner (benches/noise_cp.sp measures them
  first), and the varactor weights are read from the netlist.
- Figures after the fix, same command and corner (schematic): rj_ps =
  0.4797 ps; rj_div_ps = 0.1033 ps, by stage (rj_st_*_ps) divq 0.0074,
  buf_out 0.0851, divf 0.0216, buf_fb 0.0362, tspc1 0.0221, tspc2 0.0255,
  tspc3 0.0212 ps; the rest moved with the bias currents (rj_cp_ps 0.2333
  to 0.2160, rj_bias_ps 0.3413 to 0.3618, rj_vco_ps 0.1755 to 0.1853).
  Each stage's figure is an estimate (quasi-static .noise at one instant
  of its edge, the inverters after cml2cmos's first stage and div8_tspc's
  output inverter not counted): it is printed as one.
- A slip found on the way: benches/noise_cp.sp printed the bias block's
  output currents with the wrong sign (-17.3 uA at slow); no figure read
  them then. They are now read, and a current that is not positive stops
  the bench.
