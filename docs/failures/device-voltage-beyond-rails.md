# Divider and buffer device voltages beyond the supply

- Check: benches/div.sp and benches/quad.sp print, for the two div2_cml,
  the five cml2cmos and div8_tspc, the largest |V| between gate and
  source, gate and drain, gate and bulk, drain and source of any MOSFET
  (vgs_*_v, vgd_*_v, vgb_*_v, vds_*_v). The rating found for the kit's
  1.8 V devices is 1.8 V (Vgs and Vds in the kit's circuit-validity model
  file, libs.tech/openlane/cvc/models, checked there against a 1.8 V
  supply); no other maximum was found in the kit's files on this machine.
  The fast corner's supply is 1.89 V, so every device between the rails
  sees more than 1.8 V there; the check the benches' headers state is that
  no figure exceeds the corner's vdd. It is not met, as follows.
- Seen (`signoff sim signoff/slorq.toml div --corner X`; typical and slow
  on a development configuration whose cells and deck are the same files):
  - cml2cmos: vds_buf_v = 1.859 V (typical, vdd 1.8), 1.769 V (slow, 1.71),
    1.952 V (fast, 1.89): 0.06 V over the supply at each corner;
    benches/quad.sp: 1.858, 1.769, 1.950 V. A development copy of the quad
    bench with one maximum a buffer (typical, nominal) puts it on the
    output devices: the feedback buffer's fck reaches 1.858 V and -0.024 V,
    the I phase output 1.836 V and -0.016 V. vgs, vgd and vgb stay at or
    below vdd (1.798, 1.798, 1.798 V at typical), but for vgb at fast
    (1.899 V on benches/div.sp, 1.909 V on benches/quad.sp: the input pair's
    gate on the divider's output, below).
  - div2_cml: vgb_div2_v = 1.899 V (benches/div.sp) and 1.909 V
    (benches/quad.sp) at fast: the divider's outputs go 0.01 to 0.02 V
    over the supply; vgs, vgd, vds 1.44 V or less at every corner.
  - div8_tspc: vgd_div8_v = 2.110 V (typical), 2.004 V (slow), 2.213 V
    (fast); vgs 1.952, 1.856, 2.048 V; vgb 2.053, 1.950, 2.152 V; vds
    2.050, 1.947, 2.148 V: up to 0.32 V over the supply.
- Cause (cml2cmos): out and fck go past the rails at each edge; the
  output devices' gate a2 swings rail to rail (0.03 to 1.76 V) and the
  likely path is its coupling through their gate-drain capacitance into
  the output before the other device takes over (an explanation, not
  checked by a run); the feedback buffer's load (15 fF of wire and
  div8_tspc's clock gates) is the lightest and overshoots most. The cell
  before had the same output stage (W = 14/28 into 150 fF; its header gave
  out -0.04 to 1.86 V).
- Cause (div2_cml, div8_tspc): not analysed in this work; div8_tspc is not
  part of it.
- Fix: none made; left open, with these figures, for each block.
- Later: benches/div.sp now holds the figures against 1.95 V, the rating
  of SkyWater's SKY130 device documentation for the 1.8 V devices, as
  benches/osc.sp does (no such figure is in the kit's files on this
  machine; the 1.8 V above is the circuit-validity file's). Against it:
  div2_cml's 1.899 / 1.909 V at fast are within it; cml2cmos's vds at fast
  is 1.959 V with the feedback chain's second divider at rl = 4.5 (its
  larger swing; `signoff sim signoff/slorq.toml div --corner fast`) and
  1.985 V at ss, -40 C, 1.89 V (model/pvt.py decks): 0.01 to 0.035 V over,
  not fixed; div8_tspc is over at every corner
  (docs/failures/div8-tspc-device-voltage.md), not fixed.
- Later still (cml2cmos, 2026-12-21): the 1.959 V at fast is the
  feedback buffer's output fck, which rose 0.07 V past the supply at the
  start of each falling edge (a development deck of the chain at fast:
  fck 1.959 V, the phase outputs into 150 fF 1.930 V). div8_tspc now
  carries a load on its clock input (Mcap, an NMOS gate of W = 24, L = 1
  on fck; docs/failures/div8-tspc-device-voltage.md has the loads tried).
  With it (schematic; `signoff sim signoff/slorq.toml div --corner X`,
  `signoff sim signoff/slorq.toml quad --corner X --samples 0`):
  vds_buf_v = 1.839 / 1.749 / 1.931 V (div, typical / slow / fast) and
  1.838 / 1.748 / 1.931 V (quad); vgs, vgd, vgb of the buffers 1.901 V
  or less on div and 1.910 V or less on quad: met at the three corners.
  At ss, -40 C, 1.89 V the development deck gives fck 1.938 V (1.985 V
  before). The quadrature: spacing_err_ps 0.342 / 0.477 / 0.207 nominal
  and 3.10 ps at 3 sigma over the row's 30 seeds (before: 0.342 / 0.478
  / 0.208 and 3.09 ps). div8_tspc's own terms stay over at typical and
  fast (met at slow).
