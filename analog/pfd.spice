* pfd: phase-frequency detector of the Slorq PLL
*
* Ports: ref, fb in; up, upb, dn, dnb to the pump's four switch lines;
* updn = UP OR DN, to the lock detector's retiming flop (analog/retime.spice).
*
* Topology: two TSPC flip-flops with their data tied high, one clocked by
* ref (UP side, nodes ...u), one by fb (DN side, nodes ...d). In each, node
* a is precharged through MP1/MP2 while rst and the clock are low and pulled
* low by rst; node b falls on the clock's rising edge while a is high. An
* inverter gives the active-high pulse c (cu, cd), a second one cb (cub,
* cdb); up and dn come from cb through a third inverter, upb and dnb
* through an always-on transmission gate whose delay matches it, so that
* each complementary pair crosses together at the pump's switches. A
* separate inverter on b gives a second copy of the pulse, r (ru, rd), which
* alone feeds the reset NAND and the updn NOR, so that those gates'
* switching does not load the output chains. Reset, against dead zone: rst
* = AND(ru, rd), a NAND then three inverters (rn0 -> r1 -> r2 -> rst), the
* middle one with a weak NMOS, so that rst rises late and falls fast. The
* loop b -> r -> NAND -> inverters -> rst -> a -> b keeps UP and DN both
* high for 300 ps at zero phase error (typical). updn = OR(ru, rd) (NOR,
* then an inverter). The reset NAND and the updn NOR are each two halves
* with the series order swapped, so that ru and rd see equal loads. fb
* carries a copy of the retiming flop's clock input as it was before that
* flop's capacitors (it sits on ref), so that the two inputs saw equal
* loads; it has not been resized for the flop's present input (below).
*
* Holders, for the devices' 1.95 V rating (docs/failures/pfd-device-voltage.md):
* each inner node of a series stack is tied to a rail by a small device
* whenever both devices of its stack are off, so that it no longer floats
* and keeps the charge the stack's falling or rising gates put on it. Each
* holder's gate is a net that is on exactly in that state, so that no
* holder fights a path through its stack:
* - n1u, n1d (between MP1 and MP2): NMOS to ground, gate rst (MNHu, MNHd);
*   with the clock high and rst high both PMOS were off, and n1 rose to
*   2.08 V as rst rose.
* - n2u, n2d (between MN5 and MN6): NMOS to ground, gate rst (MNGu, MNGd):
*   rst high holds a low, so MN5 is off; a clock falling during reset (at
*   2 GHz in the fmax runs) left n2 at -0.30 V under b at vdd.
* - nn1, nn2 (the NAND's halves): NMOS 0.42/1 to ground, gate orn (MNH1,
*   MNH2): orn is high only while ru and rd are both low; with both falling
*   together at the end of each reset, nn1 and nn2 sat at -0.33 V until the
*   next pulse, under rn0 at vdd. Their gates are also orn's load. orn
*   falls one NOR delay after the earlier of ru, rd rises, and in that time
*   the holder and the upper device of one half pull on rn0 against the
*   NAND's PMOS: with holders of 1/0.5 rn0 fell to 1.13 V at typical (1.11
*   V at fast); at 0.42/1 its lowest is 1.49 V (typical), 1.45 V (slow),
*   1.52 V (fast), e = +-100 and +-1000 ps, about 0.6 V above the next
*   inverter's threshold (docs/failures/pfd-nand-holder-fight.md).
* - no1, no2 (the NOR's halves): PMOS 1 to vdd, gate rn0 (MPH1, MPH2): rn0
*   is low only while ru and rd are both high.
* Against the supply overshoot of lightly loaded nets, each a gate's output
* kicked through its devices' gate-drain capacitance by a fast input edge:
* the updn inverter is 1/2 (0.5/1 before; with the holders' gates it loads
* orn, 2.01 V before), the NAND's PMOS and the middle inverter's PMOS are
* 0.5 (1 before; rn0's and r2's rising edges end the reset, so they set
* only how soon rst falls, not the pulse width), and the dummy's output
* fbd2, which had no load, drives a gate of 1/1 (MNFC).
*
* Why the reset pulse is 300 ps (typical). In lock both pump paths get a
* pulse of this length; a small phase error moves the end of one of them,
* so the charge per ps of error near zero is what the pump delivers per ps
* of pulse width at that length, times the PFD's own width transfer. Both
* were high with an earlier 217 ps pulse. The figures of this paragraph are
* from development runs of the circuit of benches/pfd.sp on the design
* before the holders (the pump, analog/cp.spice, at code 8, out held at
* 0.9 V, its schematic; typical; cp_slope_ratio 1.171 at 217 ps):
* - The pump's current settles for some 300 ps after a switch edge (its
*   steering devices' currents probed, e = +-500 ps, 1 ps step): after a
*   Miller dip of -390 uA (UP) and -250 uA (DN) some 100 ps after the line
*   crosses vdd/2, the UP current is 244 to 249 uA from 175 to 250 ps and
*   falls to 239 uA by 600 ps, while the off device's gate still creeps to
*   its off-level (gud 0.96 V at 200 ps, 1.06 V at 700 ps); the DN current
*   rings (216 uA at 200 ps, 255 at 250) while the legs' common drain sn3,
*   kicked 30 mV low as the dump device turns off, recovers through the
*   on cascode (0.220 V at 225 ps, 0.228 V after 400 ps), and is 241 uA by
*   400 ps. The charge per ps of width (dQ/dW from a sweep of e) is 255 /
*   268 uA (UP / DN) at 217 ps, 246 / 253 at 250 to 260, 243 / 243 at
*   300, 240 / 240 at 340 ps, against DC currents of 239.2 / 239.4 uA.
* - The PFD's own transfer near zero: slope_zero 1.073 at 217 ps (1.041
*   with 15 fF loads in place of the pump). The NAND and NOR switch when
*   the later input rises (or both, at e = 0) and pulled on cu and cd, and
*   the later pulse's chain and the pump's drivers behind it had not
*   settled when rst came: the later pulse ended up to 3.5 ps before the
*   earlier one. With the gates fed from ru, rd: 1.013 at 236 ps, 1.001 at
*   315 ps (15 fF loads); 1.039 at 236 ps, 1.013 at 299 ps (the pump).
* - Pulse length against cp_slope_ratio (same runs, e = -500 to 500 ps;
*   ru, rd in place; the middle inverter's NMOS w/l): 236 ps (no middle
*   pair) 1.102, 279 ps (1/0.15) 1.047, 299 ps (0.42/0.15) 1.034, 316 ps
*   (0.42/0.3) 1.027; without ru, rd: 280 ps 1.069, 297 ps 1.057, 322 ps
*   1.046, 344 ps 1.041. 299 ps was the shortest that kept every corner
*   within 5 % with some room. With the holders the pulse came out 294 ps
*   at typical with that NMOS at 0.42/0.15, and 281 ps with the 0.5 PMOS
*   and 0.42/0.17 (a development deck of the bench's circuit, e = 0); it
*   was 300 ps at 0.42/0.26 with the NAND's holders at 1/0.5, and 305.5 ps
*   at 0.42/0.26 with them at 0.42/1 (they load orn, and so the NOR, less;
*   the bench at typical: 303.2 / 302.4 / 301.7 ps at L = 0.24 / 0.23 /
*   0.22, cp_slope_ratio 1.041 / 1.041 / 1.0415); 0.42/0.22 is kept
*   (below).
*
* Sizes and the figures measured with them: benches/pfd.sp, `signoff sim
* signoff/slorq.toml pfd --corner X` (the drawn pump's extraction as
* signoff hands it, the pfd and the retiming flop schematic; 7.5 fF of wire
* on each switch line, the retiming flop on updn and ref, with its
* capacitors; 2026-12-22), typical /
* slow / fast:
* - TSPC flops (MP1/MP2 1/0.15 in series, MN3 0.5; MP4, MN5, MN6 1.5;
*   holders MNH, MNG 0.42).
* - Output chain, inverters 2/4 (bu -> c), 4/8 (c -> cb), 3.5/10.5
*   (cb -> up, dn), sized for the pump's switch drivers as load
*   (docs/failures/pfd-output-chain-gain.md), and transmission gate 2.1/5.8
*   (cb -> upb, dnb; 1.8/3.6 before, for the heavier lines of the drawn
*   earlier pump: docs/failures/pfd-reset-pulse.md): up_upb_skew_ps =
*   3.171 / 4.562 / 3.250, dn_dnb_skew_ps = 1.705 / 3.075 / 2.163.
* - ru, rd inverters 0.5/1; reset NAND halves 0.5 (NMOS) with PMOS 0.5,
*   holders 0.42/1; inverter 1/2 (rn0 -> r1), middle inverter NMOS
*   0.42/0.22 with PMOS 0.5/0.15 (r1 -> r2), inverter 1/2 (r2 -> rst):
*   reset_pulse_ps = 302.06 / 399.41 / 240.77 (the shorter of UP and DN
*   at e = 0, vdd/2; up_pulse_ps 302.08 / 399.50 / 240.77).
* - Transfer: dead_zone_ps = 0 (every point from 2 to 1000 ps within 10 %
*   of e) and monotonic = 1 (out and the pump charge q rise at every step)
*   at all three corners. slope_zero = 1.0073 / 1.0063 / 1.0067,
*   gain_err_small_pct = 0.846 / 0.683 / 0.683 (-10 to +10 ps),
*   gain_err_pct = 1.180 / 1.004 / 0.923 (-500 to +500 ps). The pump's
*   charge: cp_slope_zero_ua = 247.16 / 238.82 / 244.88 against
*   cp_slope_far_ua = 237.25 / 235.63 / 236.41, cp_slope_ratio = 1.0417 /
*   1.0135 / 1.0358, cp_gain_err_small_pct = 4.45 / 2.11 / 3.68.
* - UP/DN match at e = 0: up_dn_width_diff_ps = 0.017 / 0.089 / 0.470 (UP
*   the wider at typical and slow, DN at fast), up_dn_skew_ps = 0.169 /
*   0.080 / 0.294, offset_abs_ps = 0.190 / 0.218 / 0.283 (0.756 / 0.824 /
*   0.264, 0.572 / 0.727 / 0.427 and 0.928 / 0.953 / 0.455 with the
*   retiming flop before its capacitors). The fb dummy (inverter 0.5/1 into
*   an inverter 1.2/2.3) was sized for that earlier flop's clock input on
*   ref, its clock inverter and its 3.5 um of gates, and took out the 0.4
*   ps by which it delayed UP (docs/failures/pfd-gate-input-order.md); the
*   flop's ck now drives an inverter 1/2 and four transmission-gate gates
*   of 0.5 um directly, and the dummy was not resized for it: the figures
*   above are with the dummy as it is. The pump's own net charge in
*   lock, cp_q0_abs_fc = 7.39 / 3.86 / 5.08 fC (code 8), is the larger
*   offset; at code 15 over one whole cycle, q0_c15_0p5_fc / 0p9 / 1p3 =
*   -11.85 / -14.95 / -17.88 (typical), -4.08 / -7.67 / -12.04 (slow),
*   -7.99 / -10.77 / -13.52 (fast): q0_c15_worst_fc = 17.88 / 12.04 /
*   13.52.
* - updn NOR halves 0.5/1 with holders 1 (PMOS), inverter 1/2: drives the
*   retiming flop's d (analog/retime.spice). updn's width holds the reset
*   pulse, so the pulse sets part of that flop's window (its header).
* - fmax_mhz = 1000 / 500 / 1000: +-200 ps gives out(+200) - out(-200)
*   within 10 % of 400 ps up to that reference frequency.
* - Device voltages over all 28 runs of the bench, against 1.95 V:
*   vdev_pfd_gs_v / gd / gb / ds = 1.9386 / 1.9367 / 1.9386 / 1.9436 V
*   (typical), 1.8666 / 1.8986 / 1.8715 / 1.8989 (slow), 2.0249 / 2.0232 /
*   2.0322 / 2.0513 (fast). Met at typical and slow; not met at fast (1.89
*   V: 0.06 V past a rail uses up the rating), where the gate-drain kick
*   of nearly every lightly loaded net still goes 0.06 to 0.16 V past a
*   rail. The bench names MNH1 (gs, gb), MNO (gd, both on orn) and MPOd
*   (ds: the NOR's inner node no2 over orn as the later input rises) at
*   typical; MN5u, MN3u, MN5u, MN5d at slow; MNH1, MNO, MN5d and MNHd (n1d
*   as rst rises) at fast. Attempts at fast with capacitors on the light
*   nets: docs/failures/pfd-device-voltage.md (open).
* - On a moving output (benches/cp_pulse.sp: code 11 into the loop filter,
*   preset 0.9 V; `signoff sim signoff/slorq.toml cp_pulse --corner X`,
*   the drawn pump's extraction; 2026-12-22), charge per cycle over the DC
*   current x error (cp_gain_ratio_pNNN / mNNN), typical / slow / fast: at
*   +100 ps 0.977 / 0.954 / 0.986, at -100 ps 0.980 / 0.968 / 0.974, at
*   +300 ps 0.955 / 0.940 / 0.967, at -300 ps 0.947 / 0.924 / 0.959, at
*   +800 ps 0.930 / 0.908 / 0.946, at -800 ps 0.927 / 0.910 / 0.927;
*   cp_gain_err_pct 7.31 / 9.22 / 7.30 (over the three presets
*   cp_gain_err_all_pct 29.3 / 35.2 / 32.3); cp_q0_fc = -9.64 / -5.45 /
*   -8.42 fC. The design before the holders, the same command at typical:
*   0.977 / 0.982 at +100 / -100 ps, 0.960 / 0.949 at +-300, 0.932 / 0.928
*   at +-800, cp_q0_fc -9.61 fC.
.subckt pfd ref fb up upb dn dnb updn vdd vss
* TSPC flop u, clocked by ref, data high, reset by rst
XMP1u n1u rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMP2u au ref n1u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMN3u au rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMP4u bu au vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN5u bu au n2u vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN6u n2u ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
* n1u held at ground while rst is high (MP1u off): it floated with ref high
XMNHu n1u rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* n2u held at ground while rst is high (au low, MN5u off)
XMNGu n2u rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* cu: active-high pulse; cub its complement, driving the output pair
XMNAu cu bu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMPAu cu bu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMNBu cub cu vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMPBu cub cu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1
* up through an inverter, upb through an always-on transmission gate of matched delay
XMNCu up cub vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 mult=1
XMPCu up cub vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nf=1 mult=1
XMNTu upb vdd cub vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 mult=1
XMPTu upb vss cub vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 nf=1 mult=1
* TSPC flop d, clocked by fb, data high, reset by rst
XMP1d n1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMP2d ad fb n1d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMN3d ad rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMP4d bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN5d bd ad n2d vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN6d n2d fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
* n1d held at ground while rst is high (MP1d off): it floated with fb high
XMNHd n1d rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* n2d held at ground while rst is high (ad low, MN5d off)
XMNGd n2d rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* cd: active-high pulse; cdb its complement, driving the output pair
XMNAd cd bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMPAd cd bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMNBd cdb cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMPBd cdb cd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1
* dn through an inverter, dnb through an always-on transmission gate of matched delay
XMNCd dn cdb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 mult=1
XMPCd dn cdb vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nf=1 mult=1
XMNTd dnb vdd cdb vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 mult=1
XMPTd dnb vss cdb vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 nf=1 mult=1
* ru, rd: copies of cu, cd from inverters of their own on bu, bd, for the
* reset NAND and the updn NOR, so that those gates' switching does not load
* the output chains (cu, cd)
XMNEu ru bu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPEu ru bu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNEd rd bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPEd rd bd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* reset: NAND(ru, rd), then three inverters, the middle one with a weak NMOS
* (rn0 -> r1 -> r2 -> rst): rst rises late, falls fast; rst active high
* NAND in two halves with the series order swapped, so ru and rd see equal loads
XMNNa rn0 ru nn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNb nn1 rd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNc rn0 rd nn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNd nn2 ru vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
* nn1, nn2 held at ground while orn is high (ru and rd both low): they floated
XMNH1 nn1 orn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNH2 nn2 orn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPNa rn0 ru vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPNb rn0 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNR1 r1 rn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPR1 r1 rn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMNR2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPR2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNR rst r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPR rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
* updn = ru OR rd (= UP OR DN), for the lock detector
* NOR in two halves with the series order swapped, so ru and rd see equal loads
XMNOa orn ru vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNOb orn rd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPOa no1 ru vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOb orn rd no1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOc no2 rd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOd orn ru no2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* no1, no2 held at vdd while rn0 is low (ru and rd both high): they floated
XMPH1 no1 rn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPH2 no2 rn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNO updn orn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPO updn orn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
* dummy load on fb, a copy of the retiming flop's clock input on ref as it
* was before that flop's capacitors (its inverter 0.5/1 into 3.5 um of
* gates), so that ref and fb saw equal loads; not resized for the flop's
* present input (an inverter 1/2 and 2 um of transmission-gate gates on ck)
XMNFD1 fbd1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPFD1 fbd1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNFD2 fbd2 fbd1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 mult=1
XMPFD2 fbd2 fbd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 nf=1 mult=1
* load on the dummy's output fbd2 (a gate to ground)
XMNFC vss fbd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
.ends pfd
