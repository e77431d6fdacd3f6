# pfd: excess transfer gain from a slow output chain

- Seen: in the pfd transfer (UP minus DN pulse area against phase error,
  15 fF on each output, typical), the first output chain (bu -> inverter
  0.6/1.2 -> cu -> inverter 1/2 -> cub -> inverter 0.85/2.3 or transmission
  gate 0.5/1 -> 15 fF) gave out(2 ps) = 3.6 ps, out(10 ps) = 17.8 ps,
  out(200 ps) = 250 ps: a slope of 1.6 to 1.8 near zero, 1.0 beyond 200 ps
  with a 50 ps step. With the pump as load the sweep showed the same.
- Cause: the output nodes did not settle within the ~200 ps reset pulse
  (about 120 ps from cu to up), so each stage's delay depended on how long
  its input had been high: the wider pulse came out wider still, the narrow
  one narrower. The TSPC nodes themselves were linear (bu minus bd width
  equal to the phase error within 0.1 ps).
- Fix, first step: output chain upsized (inverters 1/2, 2/4, 1.7/4.6, gate
  1/2): at 15 fF loads out(2) = 2.18 ps, out(10) = 10.9 ps, out(50) =
  53.3 ps, out(200) = 200.6 ps (slope 1.07 near zero, 1.00 beyond).
- Seen again with the pump (analog/cp.spice, code 8) as the load, as in
  benches/pfd.sp (typical, max step 5 ps): the first-step chain gave
  out(-2) = -4.53 ps, out(0) = -2.18 ps, out(2) = 0.16 ps (slope 1.17 at
  zero, 1.18 over +-10 ps), out(200) = 205.7 ps, UP and DN widths 204.4 and
  206.7 ps at e = 0 (2.3 ps apart), and complementary-pair skews of up to
  4.5 ps (up/upb) and 6.8 ps (dn/dnb). The pump's switch drivers (NAND2
  5/5, NOR2 2/9 on each line) are a heavier load than 15 fF.
- Fix, second step: the chain doubled (inverters 2/4, 4/8, 3.5/10.5, gate
  1.8/3.6), the sizes in analog/pfd.spice. Same run: slope 1.05 at zero
  (out(-2) = -3.04, out(0) = -0.94, out(2) = 1.17 ps), out(200) = 200.1 ps,
  widths 217.9 and 218.9 ps (1.0 ps apart), pair skews at most 1.7 ps
  (up/upb) and 2.3 ps (dn/dnb). The TSPC nodes stay linear in both: bu
  minus bd width follows e with a slope of 0.99 (first step) and 1.01
  (second) over +-2 ps.
- Bench: benches/pfd.sp (transfer sweep); the 15 fF points and the
  comparison of the two chains with the pump as load in development runs of
  that bench's circuit.
