# cp: the pump delivered 0.63 to 0.82 of its current when its output moved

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

## Attempt 3: cascode-switched steering with low-swing make-before-break drive and regulated rails (committed)

- Built (analog/cp.spice, whose header has the topology and sizes): each
  leg's drain is steered by a pair of cascode devices (pfet_01v8 w=3
  l=0.25 nf=2 and nfet_01v8_lvt w=1.5 l=0.25 nf=2, a unit per 10 uA) whose
  gates switch between an on-level and an off-level; the on-levels come
  from replicas of one unit with their sources at vdd - 0.2 V and 0.2 V,
  copied onto the rails vpl and vnh by two-stage regulators; the reference
  branches' cascodes sit on the same rails; NMOS push-pull drivers between
  each pair's rails, fed by overlapping complementary signals; LSB 30 uA.
- Development runs (the bench circuits as development decks, not
  committed: the pump alone with ideal 50 ps pulses and out held, "width
  test"; benches/cp_pulse.sp's circuit at one preset; code 13, typical
  unless said; ratios as the bench defines them). In order:
  - Unit choice (leg of two cells plus one cascode, DC sweeps of out): the
    cascode's source moves 1.2 to 2 % of its drain's move at pfet_01v8
    l=0.25 to 0.35, 0.6 to 1 % at l=0.5, 5 % with pfet_01v8_lvt at l=0.35
    and 4 to 9 % at l=0.15; nfet_01v8_lvt l=0.25 1.2 to 4 % down to 0.4 V.
  - Rails ideal, drivers one gate from the PFD's lines to the rails: the
    gate lines (0.15 to 0.4 pF) moved too slowly: +100 / -100 ps 0.386 /
    0.057. Three stages (NAND/NOR, inverter, final driver) and NMOS
    push-pull finals: +-100 0.976 / 1.017, +-300 0.919 / 0.969, +-800 0.845
    / 0.937, but q(0) 51.5 fC: the PMOS off-level 0.31 V above its
    on-level left 115 nA a unit of leakage into out (4.3 uA idle). With
    the off-level 0.6 V up, q(0) 27 fC from a break-before-make crossing
    (the legs' drain jumped 19 mV at each edge and settled over 300 ps);
    drive signals that overlap high at each edge and strong on-devices
    against weak off-devices: q(0) -1.2 fC, +-100 1.00 / 1.03.
  - Real rails, 5T buffers: the gate charge (75 to 130 fC a transition)
    lifted vpl by 37 mV under the pulses, and with the legs' drains at 0.17
    V from their rail, where a leg's current moves 2.7 % for each 10 mV,
    the UP current fell 11 % (width test slope 0.916). Drains moved to
    0.25 to 0.3 V and the rails made two-stage regulators (vpl within 4 mV
    of its replica at the operating point, vnh within 3 mV; a follower for
    vnh saturated at slow, its gate at 1.61 V).
  - A cascoded iref diode (its cascode on vnh, whose regulator is biased
    from iref) had a second operating point at slow (iref near vdd, vph at
    0 V): the diode is plain again, 4 % narrower (w=2.865) since the legs
    run at 0.2 V against its 0.72 V.
  - Reference cascodes of nf=1 beside steering units of nf=2 put the
    reference's drain 34 mV from the legs' (narrow-width threshold): UP/DN
    mismatch 1.1 to 2.5 %; the same units everywhere and XMNRP w=2.978:
    0.11 / 0.07 / 0.15 % (typical / slow / fast).
  - The follower's tails shared the legs' gate lines: their drains follow
    the dump node, and over a -800 ps run at slow iref fell 3.3 mV and vbp
    rose 4 mV (DN current 4 % low). Tail lines of their own: iref and vbp
    within 0.4 mV.
  - The bench's charge is read at the pump's terminal: the pump's own
    output capacitance takes C_out x (out's change over a cycle) while out
    drifts (20 to 60 mV a cycle at +-300 to +-800 ps), 2 to 3 % of the
    charge at 178 fF. nf=2 output junctions and half the follower's input
    pairs: 137 fF (typical, AC at 50 MHz). A 300 kohm resistor before the
    follower's input (82 fF at 50 MHz, 128 at 5 MHz) made the ratios worse
    (slow +300 ps 0.930 against 0.945; the dump node lagged out): dropped.
  - PMOS unit w=2 / 3 / 4 with the PMOS drains at vdd - 0.22 / 0.20 /
    0.18 V (code 11, slow, 1.2 V preset, +300 ps): 0.840 / 0.890 / 0.904;
    w=4 took slow +300 ps at 0.9 V from 0.951 to 0.939 and q(0) at slow to
    10 to 12 fC; w=3 kept.
  - The off-level 0.49 V from the PMOS drains at slow left 9 nA a unit
    (idle leakage 316 nA at slow, pump bench); vph now about 0.4 V from
    them: 45 nA.
  - Per-leg drains of disabled legs float between off devices: the pump
    bench's quasi-static sweeps stalled at typical and fast (no curve in 10
    minutes); keepers (a 40 nA PMOS trickle on each sp_k, a diode-connected
    nfet_01v8 w=0.42 l=1 on each sn_k; a trickle on sn_k instead stopped
    the operating point at slow from converging) and en-low pulls on the
    rails: every corner's bench ends in about 4 minutes.
- Figures (`signoff sim signoff/slorq.toml cp_pulse --corner X
  --schematic`, the bench at code 11, 330 uA nominal, the current of the
  earlier code 13 at the new 30 uA a code; the PFD as it stood in the
  working tree, its reset pulse 216.5 ps at typical); ratio of the charge
  per cycle to the DC current x error; in brackets out's lowest and
  highest voltage where it leaves 0.4 to 1.4 V; bold: outside +-5 %:

  | corner, preset | +100 | -100 | +300 | -300 | +800 | -800 | DC UP / DN (uA) | q(0) (fC) |
  |---|---|---|---|---|---|---|---|---|
  | typical, 0.6 V | 1.023 | 1.043 | 0.975 | 0.966 (0.40 to 0.55 V) | 0.958 | **0.768 (0.19 to 0.45 V)** | 336.1 / 334.2 | -0.81 |
  | typical, 0.9 V | 1.025 | 1.050 | 0.972 | 0.983 | **0.944 (1.05 to 1.42 V)** | 0.954 (0.39 to 0.74 V) | 334.4 / 334.8 | -1.85 |
  | typical, 1.2 V | 1.015 | 1.041 | 0.954 | 0.978 | **0.739 (1.34 to 1.59 V)** | 0.963 | 332.3 / 335.2 | -2.89 |
  | slow, 0.6 V | 1.017 | 1.037 | 0.965 | 0.961 | **0.944** | **0.805 (0.24 to 0.46 V)** | 285.2 / 282.7 | 1.74 |
  | slow, 0.9 V | 1.018 | 1.043 | 0.961 | 0.976 | **0.929** | **0.948** | 283.7 / 283.4 | 0.42 |
  | slow, 1.2 V | 0.999 | 1.030 | **0.907** | 0.967 | **0.679 (1.32 to 1.51 V)** | 0.951 | 281.6 / 283.9 | -0.99 |
  | fast, 0.6 V | 0.995 | 1.007 | 0.968 | 0.954 (0.36 to 0.54 V) | 0.960 | **0.721 (0.14 to 0.44 V)** | 407.8 / 406.6 | -0.63 |
  | fast, 0.9 V | 0.999 | 1.013 | 0.967 | 0.974 | **0.946 (1.07 to 1.52 V)** | **0.939 (0.29 to 0.72 V)** | 406.0 / 407.1 | -1.50 |
  | fast, 1.2 V | 0.990 | 1.006 | 0.956 (1.25 to 1.44 V) | 0.971 | **0.770 (1.35 to 1.68 V)** | 0.966 | 403.6 / 407.6 | -2.36 |

  cp_gain_err_pct 5.65 / 7.08 / 6.10 (30.2 / 28.6 / 30.7 before),
  cp_gain_err_all_pct 26.1 / 32.1 / 27.9 (35.2 / 37.0 / 35.1), both set by
  the +-800 ps points. Every +-100 ps point lies within 5 % (typical -100
  ps at 0.9 V 1.0498), every +-300 ps point but slow +300 ps at 1.2 V.
- Pump bench (`signoff sim signoff/cp.toml pump --corner X --schematic`):
  range_err_pct 1.44 / 4.26 / 1.66 % (3.96 / 9.07 / 3.82 before),
  mismatch_pct 0.083 / 0.141 / 0.147 % (0.12 / 0.40 / 0.91), i_code15_ua
  448.5 / 449.3 / 446.7 (30 uA a code with 20 uA into iref), q_net_fc 2.63
  / 8.91 / 3.00 and q_net_worst_fc 4.10 / 10.46 / 4.08 fC (6.8 / 7.7 / 7.5
  worst before), i_leak_na 2.51 / 45.2 / 1.93 (0.13 / 0.52 / 0.017),
  v_hold_v 0.906 / 0.861 / 0.950, i_hold_ua 523 / 488 / 554.
- Where out goes, and what is out of reach: a held error e makes the pump's
  mean current I e / T flow through R1, so the pump node settles some I x
  R1 x e / T above (below) C1, 330 uA x 14 kohm x 0.1 = 0.46 V at 800 ps,
  and each pulse's charge (264 fC) lifts it by another 0.2 to 0.3 V on C2
  and the pump's own 0.14 pF; at the corners R1 and I move the other way
  (slow 16.3 kohm and 283 uA, fast 11.7 kohm and 406 uA), so the figure is
  about the same. So from 1.2 V at +800 ps and from 0.6 V at -800 ps out
  leaves the tuning range at every corner (1.51 to 1.68 V, 0.14 to 0.24
  V), and from 0.9 V it touches or passes the ends at typical and fast
  (1.42 and 1.52 V, 0.39 and 0.29 V). No pump holds its current there: on
  the UP side at 1.5 V the legs and the cascode have 0.3 V at typical and
  0.2 V at slow between them, the DN side at 0.2 V the same; those points
  lie outside the range that pump_compliance holds, and they are recorded
  here, not met. The ratio fell there to 0.68 to 0.77 (+800 ps from 1.2 V,
  -800 ps from 0.6 V).
- In range and missed (slow): +300 ps at 1.2 V (0.907, out 1.24 to 1.36
  V), +800 ps at 0.9 V (0.929, 1.04 to 1.34 V), +800 ps at 0.6 V (0.944,
  0.75 to 1.05 V), -800 ps at 0.9 V (0.948, 0.47 to 0.75 V). Causes, from
  development runs of the bench's circuit at slow on the variant before
  the last three changes above (cycle 3; the steering devices' own charge
  and the PFD's widths from its lines):
  the UP side stays a saturated cascode only up to about 1.3 V at 1.71 V
  (the legs' drains at vdd - 0.2 V, 0.13 V for the cascode); the probe
  does not count the charge that the pump's own output capacitance takes
  as out drifts (+800 ps: about 45 mV a cycle, 7 fC, 2.6 % of q); the
  pump's long-pulse current itself falls 2 to 3 % (the rails' and the
  cascodes' sources moving with the pulses); and the PFD's transfer (at
  +300 ps its UP width grows 293 ps, and the DN lock pulse shrinks 9 ps
  when the edges part). The +-100 ps ratios are set by the PFD and the
  short pulses (development runs at typical: UP width +95 ps for +100 ps,
  the DN lock pulse 8.5 ps shorter; DN charge of 150 to 250 ps pulses 1.04
  to 1.16 of the DC current).
- Kept: analog/cp.spice as above (its header has the sizes and the
  figures); benches/cp_pulse.sp at code 11 and its comment on out's
  excursions and on the probe. Not run: the extracted layout (the drawn
  pump is still the earlier circuit, so every bench of slorq.toml without
  `--schematic`, and cp.toml's DRC/LVS, are on the old pump until it is
  redrawn); the mismatch samples; the loop, model and noise benches with
  this pump; cp_pulse at another code.
- Open: the UP side's headroom at slow (wider PMOS units or lower drains
  trade it against the gate charge and the legs' sensitivity, figures
  above); a longer PFD reset pulse would take the lock pulses out of the
  DN side's first 250 ps.

## Attempt 3 with the PFD's 299 ps pulse and on the redrawn pump's extraction

- Run: `signoff sim signoff/slorq.toml cp_pulse --corner X` (code 11,
  preset 0.9 V) with the PFD's reset pulse at 299 ps (typical;
  docs/failures/pfd-reset-pulse.md, attempt 5), on the pump's schematic
  (`--schematic`) and on the extraction of the redrawn layout (30,987 um2;
  docs/failures/cp-layout-redraw.md). Ratios at +100 / -100 / +300 / -300
  / +800 / -800 ps:
  - typical: schematic 0.967 / 0.969 / 0.953 / 0.955 / 0.936 / 0.942,
    extracted 0.980 / 0.985 / 0.964 / 0.953 / 0.938 / 0.934;
  - slow: schematic 0.953 / 0.957 / 0.941 / 0.946 / 0.920 / 0.935,
    extracted 0.954 / 0.971 / 0.949 / 0.931 / 0.919 / 0.918;
  - fast: schematic 0.969 / 0.969 / 0.956 / 0.957 / 0.941 / 0.930,
    extracted 0.987 / 0.980 / 0.970 / 0.962 / 0.949 / 0.936.
  cp_gain_err_all_pct (the worst over the presets 0.6, 0.9, 1.2 V) on the
  extraction 27.0 / 32.8 / 30.6 % (the bench prints no point for it; in
  the runs by preset above, the worst were the +-800 ps runs from 0.6 and
  1.2 V whose output leaves 0.4 to 1.4 V). cp_q0_fc on the extraction
  -9.64 / -5.48 / -8.35 fC (schematic -2.63 / -0.34 / -2.28).
- So the longer lock pulse removed the +-100 ps excess (1.00 to 1.05 with
  the 217 ps pulse) and left every point 2 to 8 % under the DC current at
  0.9 V; within 5 % at +-100 ps at every corner and at +-300 ps but at
  slow; +-800 ps 5 to 8 % under. The aim (+-5 % at every point and
  preset) is not met; the model and the pump table take the measured gain
  (benches/char_cp_gain.sp), so the loop's bandwidth rows stand on it.
- Still open: the UP side's headroom at slow near the top of the range
  (the model's gain on a moving output at code 11, 1.4 V, slow: 238 uA
  against 283 uA DC).
