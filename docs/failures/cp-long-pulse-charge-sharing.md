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

## Attempt: always-on cascodes between the legs and the steering switches (not committed)

- Tried (schematic; development copies of the decks, not committed): a
  PMOS cascode between sp and a new switched node spc, to which XMPSO and
  XMPSD connect, and an NMOS cascode between sn and snc for XMNSO and
  XMNSD, so that the legs' 0.55 pF sits behind a saturated device. Gates
  from the pump's own bias: vcp a diode-connected pfet_01v8_lvt w=4 l=2
  carrying 10 uA (two NMOS unit cells on vgne), vcn a diode-connected
  nfet_01v8 w=1 l=2 carrying 10 uA (two PMOS unit cells on vbp); each gate
  line decoupled to its rail by 1.7 pF of MOS capacitance (two w=10 l=10).
  The variant run through the benches ("c4"): PMOS unit cell w=24 l=2
  (legs, XMPD and the vcn feed; follower tails XMTB* w=12 l=1), PMOS
  cascode pfet_01v8_lvt w=80 l=0.35, NMOS cascode nfet_01v8_lvt w=20
  l=0.15, PMOS switches pfet_01v8 w=14 l=0.15 (regular Vt at minimum
  length: about a third of the channel capacitance of the lvt l=0.35
  switch for a similar on-resistance), NMOS switches and all else as
  committed. Supply current, pump idle, typical: 1076 uA against 1072 uA.
- Figures: benches/cp_pulse.sp and benches/cp.sp as signoff writes them
  for each corner, run by ngspice with this pump in place of
  analog/cp.spice (committed pump's figures in brackets):

  | | typical | slow | fast |
  |---|---|---|---|
  | ratio +100 / -100 ps | 0.955 / 0.954 | 0.945 / 0.960 | 0.959 / 0.951 |
  | ratio +300 / -300 ps | 0.913 / 0.944 | 0.899 / 0.936 | 0.922 / 0.949 |
  | ratio +800 / -800 ps | 0.815 / 0.924 | 0.805 / 0.918 | 0.825 / 0.915 |
  | cp_gain_err_pct | 18.5 (30.2) | 19.5 (28.6) | 17.5 (30.7) |
  | cp_gain_err_all_pct | 38.8 (35.2) | 41.7 (37.0) | 36.9 (35.1) |
  | cp_q0_fc | -3.50 (-1.8) | -4.26 (-3.8) | -2.91 (-0.3) |
  | DC UP / DN at 0.9 V, code 13 (uA) | 319.2 / 317.1 (331.0 / 331.0) | 271.0 / 269.2 (281.1 / 281.5) | 386.9 / 384.5 (402.5 / 401.5) |
  | range_err_pct | 4.64 (3.96) | 15.20 (9.07) | 1.39 (3.82) |
  | mismatch_pct | 1.13 (0.12) | 0.53 (0.40) | 1.63 (0.91) |
  | q_net_worst_fc | 4.43 (6.8) | 7.58 (7.7) | 2.87 (7.5) |

  Worst ratios at the other presets (typical): 0.729 at -800 ps from
  0.6 V (out down to 0.22 V), 0.612 at +800 ps from 1.2 V (out up to
  1.54 V). i_code15_ua 360.0 at typical (375.4). The pfd bench was not run.
- Evidence (pump-alone development deck: 20 uA into iref, the four lines
  pulsed, the loop filter with 0.35 pF on vtune; typical, code 13, 0.9 V;
  ratios at +100 / -100 / +800 / -800 ps):
  - committed pump: 0.735 / 0.719 / 0.690 / 0.763; a behavioural pump
    (ideal 325 uA sources): 1.000 at every error, so the method is exact;
  - cascodes with the committed switches, gate lines not decoupled: 0.887
    / 0.894 / 0.825 / 0.885; decoupled: 0.910 / 0.904 / 0.848 / 0.913 (a
    bare diode of about 10 kohm follows the cascode's drain through its
    gate capacitance);
  - 100 fF more on each of spc and snc: 0.802 / 0.789 / 0.777 / 0.830; 0.5
    pF more on each of sp and sn: 0.899 / 0.899 / 0.825 / 0.891. So the
    legs are isolated, and what is left is the switched node's own
    capacitance (cascode drain, both switches' sources, about half the on
    switch's channel) against an out node of only about 0.9 pF during a
    pulse (0.11 of ratio per 100 fF). Regular-Vt PMOS switches w=10 l=0.15
    gave 0.929 / 0.935 / 0.837 / 0.920.
- Cause of the failure (schematic): headroom on the PMOS side. During the
  +800 ps error out rises to 1.35 V at typical (1.28 V slow); the PMOS
  cascode stays saturated only while spc < vcp + |Vt|, about 1.25 V with
  this bias, and above it sp follows out again (sp 1.51 to 1.56 V in the
  pump-alone deck). Raising vcp (diode w=6 to 16) keeps the cascode
  saturated higher but squeezes the legs: range_err_pct at slow, code 15,
  UP, 18 to 21 %. Lowering it for headroom (PMOS cell w=48, diode w=2,
  switches pfet_01v8 w=20 l=0.15, cascode w=60) gave 8.2 % at slow code 15
  (4.4 % at code 8), but 0.913 / 0.926 / 0.742 / 0.916 in the pump-alone
  deck. In 1.71 V the legs, the cascode and the switch need about 0.31 V
  below vdd at vout = 1.4 V, and one more saturated device does not fit;
  short pulses are fixed (within 5 % at +-100 ps), long ones are not.
  Also seen: the legs now run at about 0.3 V (vdd - sp) against 0.65 V
  across the diode XMPD, so the code currents fall 3 to 4 % and the UP/DN
  mismatch rises; a matching cascode in the reference branch would be
  needed (not tried).
- Fix: none committed; analog/cp.spice is unchanged. Open: a larger C2
  against the pump (the loss goes as C_switched / C_out, and C_out is
  about 0.9 pF during a pulse), or the loop model fed with the pump's
  measured gain on moving output. The NMOS cascode holds better than the
  PMOS one (-800 ps 0.92 against +800 ps 0.82 at 0.9 V), since the DN side
  has 0.4 V at the bottom of the range where the UP side has 0.31 V at
  slow.
