# cp: the pump delivers 0.63 to 0.82 of its current when its output moves

- Seen: benches/cp_pulse.sp (PFD, pump at code 13 biased by the bias
  block, the loop filter with the wire loads of pll_analog; each phase
  error held for 5 reference cycles; schematic), `signoff sim` of that
  deck at each corner. Charge per cycle over error, against the pump's own
  DC current at the preset (UP for e > 0, DN for e < 0), preset 0.9 V:

  | e (ps) | +100 | -100 | +300 | -300 | +800 | -800 | DC UP / DN (uA) |
  |---|---|---|---|---|---|---|---|
  | typical | 0.769 | 0.744 | 0.709 | 0.740 | 0.698 | 0.776 | 331.0 / 331.0 |
  | slow | 0.787 | 0.767 | 0.733 | 0.740 | 0.714 | 0.759 | 281.1 / 281.5 |
  | fast | 0.738 | 0.740 | 0.693 | 0.751 | 0.699 | 0.789 | 402.5 / 401.5 |

  cp_gain_err_pct 30.2 / 28.6 / 30.7 % (typical / slow / fast); over the
  presets 0.6, 0.9 and 1.2 V (cp_gain_err_all_pct) 35.2 / 37.0 / 35.1 %:
  0.69 to 0.82 at 0.6 V, 0.63 to 0.76 at 1.2 V. The ratio hardly depends
  on the pulse width: it is nearly a linear gain, about 0.75 of the DC
  current. In lock (e = 0) the net charge is -1.8 / -3.8 / -0.3 fC a cycle.
- Cause (schematic): the steering switches are in triode (gate at the
  rail), so the source node of the side that is switched to out (sp, the
  PMOS legs' common drain; sn, the NMOS legs') follows out during the
  pulse. Out moves during a pulse by about the pulse's charge over its
  capacitance (C2, 0.726 pF, with the pump's own output capacitance, behind
  R1 = 14 kohm), 0.03 V at 100 ps and 0.2 V at 800 ps. The leg current
  charges sp (or discharges sn) by C_sp x dV instead of flowing into the
  filter; after the pulse the node goes back to the dump node, and the
  dump follower, not the filter, takes that charge back. So each pulse
  loses Q x C_sp / (C_out + C_sp), whatever the dump node does.
- Evidence (development decks, not committed: the pump alone with 20 uA
  into iref, its four lines pulsed as the PFD pulses them, into the loop
  filter with 0.35 pF on vtune, typical, code 13, preset 0.9 V; ratios at
  +100 / -100 / +800 / -800 ps):
  - as committed: 0.736 / 0.721 / 0.693 / 0.765;
  - the dump follower replaced by an ideal source (dump = out): 0.743 /
    0.766 / 0.703 / 0.780. The follower's tracking is not the cause;
  - 0.3 pF more on each of sp and sn, dump ideal: 0.652 / 0.671 / 0.617 /
    0.660. From the two: C_out about 1.6 pF, C_sp and C_sn about 0.55 pF
    each (75 cells of w=12 l=2 PMOS or w=3 l=2 NMOS on one node, drains and
    gate overlap).
  - The PFD bench holds out at 0.9 V: no dV, no loss, which is why it never
    showed.
- Tried (development decks, not committed): the switches as cascodes, their
  on-level moved from the rail to a fixed voltage (PMOS gates low at vcp,
  NMOS gates high at vcn, ideal sources; PMOS switches w=60, NMOS w=10), so
  that a saturated switch holds sp and sn still:
  - drivers as committed, vcp 0.6 V, vcn 1.2 V: +-800 ps 0.956 / 1.055, but
    +-100 ps 1.55 / 2.05: the drivers, now pulling to vcp and vcn, turn the
    wide switches on late; sp jumps from 1.28 to 1.53 V in each lock pulse
    and settles for about 1 ns;
  - drivers 4 x wider: +-100 ps 0.964 / 0.950, +-800 ps 0.806 / 0.852: held
    at 800 ps, out rises to 1.31 V or falls to 0.46 V, and the switches
    leave saturation (PMOS above vcp + |Vt|, about 1.05 V; NMOS near
    0.5 V), where sp and sn follow out again;
  - vcp 0.75 V, vcn 1.05 V, drivers 4 x: 1.42 / 1.94 / 0.875 / 1.10.
  - Headroom (DC sweep as benches/cp.sp, code 15, UP alone, slow, 20 uA;
    the wider switches with the model's default junction areas):
    the UP current's worst deviation over 0.4 to 1.4 V is 9.07 % as
    committed (PMOS switches w=20, gate at 0 V; the pump bench), 5.16 %
    with w=60 at 0 V, 6.34 % with w=60 at 0.6 V, 4.21 % with w=120 at
    0.6 V. A saturated PMOS switch keeps sp still only while out < vcp +
    |Vt|, and the legs need about 0.2 V below vdd, so at the top of the
    range (the lock voltage 1.28 V at fast, and a held error's 0.2 to 0.4 V
    on top of it) the UP side cannot be isolated inside 1.71 to 1.89 V.
- Fix: none committed. analog/cp.spice is unchanged. A fix needs the
  switched nodes isolated from out: cascode-switched steering with
  low-swing, make-before-break drivers and corner-tracking on-levels
  (rails that sink and source the gate charge), for the NMOS side over
  the whole range and the PMOS side up to about vdd - 0.6 V; or a larger
  C2 against the pump's 0.55 pF (a filter matter); or the loop model fed
  with the pump's measured gain on moving output (this bench's ratio at
  the lock voltage) rather than its DC current.
