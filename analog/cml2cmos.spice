* cml2cmos: CML-to-CMOS buffer. Four of them are the phase buffers (I, Q,
* IB, QB, each into 150 fF of clock spine); a fifth turns the second
* div2_cml's 1.0 GHz output into the div8_tspc clock.
*
* Topology: a resistor-loaded differential pair on the divider's pair, one
* self-biased AC-coupled inverter, one output inverter (out follows inp).
* - Mi1 (gate inp) and Mi2 (gate inn) on a common source s, tail Mt, loads
*   Rl1 (a1b) and Rl2 (a1). The pair is DC-coupled on the divider's outputs
*   (common mode near 1.52 V at typical), so the buffer senses inp - inn:
*   what the divider puts on both sides alike (its clock ripple, for one)
*   does not move the crossing. a1, the drain of Mi2, rises with inp; a1
*   keeps the name of the first stage's output, which the noise budget's
*   stage deck (benches/noise_stage.sp) reads.
* - The pair stays nearly linear over the divider's swing (0.52 V peak
*   differential): Vdsat 0.343 V at the operating point, 0.50 mA a side
*   into 1.34 kohm (Rl, from the operating point), so that at the peak the
*   current moves by about 0.23 mA of the 0.50 (a1 0.86 to 1.47 V); its
*   threshold offset then mainly shifts a1's mean, which the AC coupling
*   below removes.
* - a1 is AC-coupled (MIM C2) onto g2, the gate of a CMOS inverter (Mn2/Mp2)
*   held at its own switching threshold by the feedback resistor Rf2 (as the
*   first stages of the cell before this one): its threshold offset is held
*   on C2 in part (its output swings rail to rail, so the cancellation is
*   partial).
* - The output inverter (Mno/Mpo) drives out.
* - a1b carries a MIM (Cd) to vss in place of a1's coupling, so that the two
*   drains see loads of the same order.
* - iref: the bias block's 50 uA into the diode Md sets the tail: Mt is 20
*   units of Md (W = 80 against 4, L = 1): 0.99 mA at the operating point.
* - Each divider output drives one buffer's inp and another's inn (I =
*   buf(qi, qib), IB = buf(qib, qi), ...), so the divider's two sides carry
*   the same load.
* Earlier cuts (docs/failures/quad-buffer-mismatch.md): a mirror-loaded pair
* into inverters (attempt 1), two self-biased inverters sensing inp alone
* with a dummy on inn (attempt 2), and a pair that switched fully ahead of
* them (attempt 3).
*
* Mismatch (Pelgrom): the kit's threshold mismatch is
* sigma(Vth) = A / sqrt(W L mult), A = 3.356 mV um for nfet_01v8 and
* 5.856 mV um for pfet_01v8 (sw_mm_vth0_sky130_fd_pr__nfet_01v8 and
* sw_mm_vth0_sky130_fd_pr__pfet_01v8 in libs.tech/combined/continuous/
* models_global.spice, used as sw_mm_vth0_...*AGAUSS(0,1,1)/sqrt(l*w*mult)
* in models_fet.spice); res_high_po 2.06 % um and res_xhigh_po 4.64 % um
* over sqrt(W L); MIM 0.47 % um. No current-factor term: the figures below
* are the threshold's part alone.
* - Mi1, Mi2 W = 8, L = 0.5: sigma(Vth) = 3.356 / sqrt(4) = 1.68 mV each,
*   2.37 mV for the pair's offset; at the divider pair's differential slope
*   at the crossing (2 pi x 2 GHz x 0.52 V = 6.5 V/ns) that would be 0.36 ps
*   if it passed; with the pair linear it is mostly removed: the pair's
*   group alone (Mi1, Mi2, Mt, Md, Rl1, Rl2, Cd with mismatch, the rest
*   without) gave a delay sigma of 0.175 ps (24-buffer run, seed 1).
* - Rl1, Rl2 10 um of 2.85 um res_high_po: 2.06 / sqrt(28.5) = 0.39 %: a
*   gain difference between the sides, not a crossing shift.
* - Mn2 W = 16, L = 0.15: 3.356 / sqrt(2.4) = 2.17 mV; Mp2 W = 32, L = 0.15:
*   5.856 / sqrt(4.8) = 2.67 mV; about 1.7 mV on the switching threshold
*   (weighted by the two gm, 4.3 and 3.0 mS), of which C2 and Rf2 remove
*   part; at g2's slope (g2 0.60 to 1.09 V at 2 GHz, about 3 V/ns) this is
*   the largest share: 0.524 ps with this group alone (seed 1). Against the
*   cell before (the same inverter at W = 8/16: 3.06 and 3.78 mV) its area
*   is doubled. L = 0.2 (W the same) was slower (224 against 187 ps of
*   delay) and gave 0.594 ps against 0.475 ps for the whole buffer (seed 1).
* - Mno W = 14, L = 0.15: 2.32 mV; Mpo W = 28: 2.86 mV; its group alone
*   0.162 ps (seed 1).
* - The whole buffer: delay sigma 0.475 ps (seed 1); a first cut of this
*   topology with the tail at L = 2 (W = 80, Md 4/2: the tail in triode, Vds
*   0.33 V against Vdsat 0.38 V) gave 0.448 and 0.531 ps (seeds 1, 2);
*   the cell before gave 0.672 and 0.762 ps in the same runs.
* The "24-buffer runs" are development runs, not a bench of the project: 24
* of these buffers, each on its own 2.0 GHz sine pair (0.26 V peak a side
* about 1.52 V, through 280 ohm, 15 fF on each input), each into 150 fF,
* typical models with the kit's mismatch and the seed given; the delay is
* from the source's rising crossing to out's rising 0.9 V crossing, the
* mean of 7 edges after 8 ns; sigma over the 24 buffers.
*
* Sizes and the figures they give (typical corner, nominal devices unless
* said; the 24-buffer runs' drive unless said)
* - Operating point (inp = inn = 1.52 V): s 0.317 V, a1 = a1b 1.164 V,
*   g2 = a2 0.838 V. Mt: Vds 0.315 V against Vdsat 0.270 V (saturated; with
*   Md and Mt at L = 2, Vdsat was 0.38 V and the tail was in triode). The
*   iref pin sits at 0.90 V.
* - Tail 20 units (0.99 mA) and loads Rl 10 um: a first cut with 10 units,
*   W = 5 and 9 um loads ahead of the cell before's whole chain gave a1
*   1.30 to 1.71 V and 0.904 ps (seed 1). Here a1 swings 0.86 to 1.47 V
*   (a1b 0.92 to 1.40 V, s 0.317 to 0.336 V). Longer loads (13 um) or a
*   larger C2 (14 x 14 um) gave 0.454 and 0.457 ps against 0.475 ps (seed
*   1): within the scatter of a 24-buffer estimate, not kept.
* - C2 11.3 x 11.3 um MIM, Rf2 7 um of 0.35 um xhigh_po: g2 0.60 to 1.09 V;
*   a2 0.03 to 1.76 V.
* - out: -0.02 to 1.84 V into 150 fF, 20-80 % rise 53 ps, fall 41 ps; delay
*   from the input crossing to out's mid-swing 186.6 ps.
* - Supply current: 2.128 mA a buffer on the 24-buffer runs' drive (the
*   cell before: 1.223 mA); on benches/div.sp (the I phase buffer, 2.0 GHz
*   into 150 fF, without the 50 uA into iref): i_buf_ma = 2.085 (typical),
*   1.853 (slow), 2.258 (fast), against 1.177, 1.110, 1.254 for the cell
*   before: 0.91 mA more at typical, about 8.2 mW more for the five buffers
*   at 1.8 V (an estimate: the feedback buffer taken to draw what a phase
*   buffer draws). The loop bench's power with these buffers (the whole
*   sign-off run of 9a15b96, extracted layout (pump), schematic others, the
*   supply fed through the package): 36.59 mW at typical against the
*   row's 40 mW (28.58 mW before), 46.35 mW at fast.
* - Device voltages (largest over the five buffers; V; gate-source,
*   gate-drain, gate-bulk, drain-source), with the feedback chain's second
*   divider at rl = 4.5 um and div8_tspc's clock input load (its Mcap, W =
*   24, L = 1, on fck): benches/div.sp 1.811, 1.811, 1.811, 1.839
*   (typical), 1.723, 1.723, 1.723, 1.749 (slow), 1.901, 1.901, 1.901,
*   1.931 (fast); benches/quad.sp 1.810, 1.810, 1.810, 1.838 (typical),
*   1.722, 1.722, 1.722, 1.748 (slow), 1.898, 1.898, 1.910, 1.931 (fast)
*   (`signoff sim signoff/slorq.toml div --corner X` and `... quad --corner
*   X --samples 0`, schematic, 2026-12-21). Rating: 1.95 V for the kit's
*   1.8 V devices (SkyWater's SKY130 device documentation, as
*   benches/osc.sp and benches/div.sp state it; the kit's circuit-validity
*   model file, libs.tech/openlane/cvc/models, lists 1.8 V, and no other
*   figure was found in the kit here): met at the three corners. The
*   drain-source figure is the feedback buffer's output fck past the
*   rail at the start of its falling edge (a2 rising couples through the
*   output devices' gate-drain capacitance into fck before Mno pulls it
*   down); without that load on fck it was 1.869 / 1.780 / 1.959 V, over
*   at fast, and 1.985 V at ss, -40 C, 1.89 V (a development deck of the
*   chain: 1.938 V with the load)
*   (docs/failures/device-voltage-beyond-rails.md,
*   docs/failures/div8-tspc-device-voltage.md).
* - Quadrature with these buffers (benches/quad.sp, the feedback chain's
*   second divider at rl = 4.5 um as in the analog top, the quadrature
*   divider's Q-pair dummy at W = 30; schematic, 2026-12-21): nominal
*   devices (quadrature_corners, `--samples 0`) spacing_err_ps = 0.342
*   (typical), 0.477 (slow), 0.207 (fast); with the kit's mismatch at
*   typical, the row's 30 seeds (`signoff sim signoff/slorq.toml quad
*   --corner typical --samples 30`): mean 1.333 ps, sigma 0.589 ps,
*   3-sigma 3.10 ps against the row's 4 ps (with div8_tspc's clock input
*   load on the feedback buffer; without it 0.342, 0.478, 0.208 and
*   1.340 / 0.582 / 3.09 ps); seeds 1 to 100, without that load: mean
*   1.263 ps, sigma 0.590 ps, 3-sigma 3.03 ps. The cell before gave 4.18 ps (30
*   seeds). With the second divider at its earlier 2.5 um loads (and the
*   dummy at 31): 2.94 ps on the 30 seeds, 3.05 ps on 100, nominal 0.296,
*   0.289, 0.224 ps (docs/failures/quad-buffer-mismatch.md, attempt 4).
* - The divider chain on these buffers (benches/div.sp, typical, slow,
*   fast; 0.35 V peak a side): div2_fmax_ghz = 7.5, 6.5, 10, div2_fmin_ghz
*   = 0.5 at all three, div2_amin_v = 0.04, 0.02, 0.05 V, div8_fmax_ghz =
*   6, 5, 8, and the nominal point divides by 32 through the feedback
*   buffer at every corner (the cell before, at 0.4 V: 6.5, 5.5, 8; its
*   couplings loaded the divider more).
* - Area: 177 um2 of MIM (128 um2 C2, 49 um2 Cd; the cell before 352 um2),
*   106 um2 of gate (80 um2 of it the tail), 57 um2 of res_high_po, 2.5 um2
*   of xhigh_po.
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt cml2cmos inp inn out iref vdd vss
* reference: the bias block's 50 uA into the diode Md; the tail Mt is 20 units of it
XMd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt s iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* input pair, DC-coupled on the divider pair, resistor loads
XMi1 a1b inp s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMi2 a1 inn s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRl1 vdd a1b vss sky130_fd_pr__res_high_po_2p85 l=10
XRl2 vdd a1 vss sky130_fd_pr__res_high_po_2p85 l=10
* a1b's load: a MIM in place of a1's coupling into the inverter
XCd a1b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* self-biased inverter, AC-coupled from a1 (a1 rises with inp)
XC2 a1 g2 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XRf2 g2 a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7
XMn2 a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp2 a2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* output inverter into the clock spine
XMno out a2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMpo out a2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends cml2cmos
