* cml2cmos: CML-to-CMOS buffer. Four of them are the phase buffers (I, Q,
* IB, QB, each into 150 fF of clock spine); a fifth turns the second
* div2_cml's 1.0 GHz output into the div8_tspc clock.
*
* Topology: two self-biased, AC-coupled CMOS inverters, then two plain
* inverters (four inversions: out follows inp).
* - inp is AC-coupled (MIM Cp) onto g1, the gate of inverter 1 (Mn1/Mp1).
*   A feedback resistor Rf from its output a1 back to g1 holds g1 and a1 at
*   the inverter's own switching threshold; the coupling capacitor stores
*   the difference from inp's mean. The stage's threshold offset (the
*   mismatch of Mn1 and Mp1) therefore does not move the time at which a1
*   crosses its mean: the crossing follows inp's crossing of its own mean.
*   At 2 GHz the stage works beyond its pole with a gain of about 2.3, so
*   a1 stays nearly sinusoidal and the cancellation holds.
* - a1 is AC-coupled (MIM C2) onto g2, inverter 2 (Mn2/Mp2), self-biased
*   the same way by Rf2: its threshold offset against a1's mean level is
*   taken out as well, in part, since a2 swings close to the rails.
* - Inverters 3 (Mn3/Mp3) and 4 (Mn4/Mp4) square a2 up and drive out.
* - inn sees a dummy of inp's load (MIM Cd onto an NMOS gate of inverter
*   1's gate area, held on through Rd), so that the divider pair that
*   drives a buffer stays equally loaded; the buffer senses inp alone.
*   Each divider output drives one buffer's inp and another's inn
*   (I = buf(qi, qib), IB = buf(qib, qi), ...).
* - iref: the bias block's 50 uA ends in the diode Md, as every block's
*   iref does; the self-biased stages need no current reference, so this
*   current is unused (90 uW a buffer).
* The first cut (a differential pair with a PMOS mirror load on a tail
* from iref, then two inverters) gave a delay sigma of 1.1 to 1.3 ps from
* the mismatch of its vb divider, mirror and pair (the first stage slow and
* its tail in triode), and 7.30 ps at 3 sigma on the quadrature row
* against 4 ps (docs/failures/quad-buffer-mismatch.md, attempt 1).
*
* Sizes and the figures they give (typical corner unless said; "quad
* bench" is benches/quad.sp; "16-buffer runs" are development runs of 16
* of these buffers on one 2 GHz sine, 0.26 V peak a side around 1.52 V
* through 280 ohm, each into 150 fF, 12 ns with the last 8 ns measured,
* nominal devices or the kit's mismatch with one seed; they are not a
* bench of the project. Shares of the delay sigma are the sigma of one
* stage's delay, input crossing to output crossing, over the 16 buffers)
* - Cp 12 x 12 um MIM (295 fF), Rf 7 um of 0.35 um xhigh_po (51 kohm):
*   g1 swings 0.50 to 0.94 V for inp's 1.27 to 1.77 V (16-buffer runs,
*   nominal). The input's high-pass corner (Rf over the stage's gain, with
*   Cp) lies near 100 MHz by estimate, so the mismatch of Rf and Cp moves
*   the phase at 2 GHz little (estimate; not simulated apart). The quad
*   bench's spacing error at nominal moved from 0.240 to 0.149 ps between
*   its 12-20 ns window and a 20-28 ns one: settled to a tenth of a
*   picosecond by 12 ns.
* - Inverter 1: Mn1 W = 8, Mp1 W = 16, L = 0.3; threshold 0.737 V, a1
*   swings 0.22 to 1.25 V, 116 ps from g1's crossing to a1's. L = 0.3
*   keeps its gain low enough that a1 stays in the linear range: a buffer
*   with inverter 1 at W = 3/6, L = 0.15 (Cp 6 x 6, inverter 2 W = 4/8
*   on a1 directly) swung a1 from 0.06 to 1.69 V, clipped, and kept its
*   offset: its first stage's share 1.31 ps, the whole 1.8 to 2.0 ps
*   (seeds 1, 2). Share of the delay sigma here: 0.23 ps.
* - C2 8 x 8 um MIM (133 fF), Rf2 7 um of 0.35 um xhigh_po (51 kohm).
* - Inverter 2: Mn2 W = 8, Mp2 W = 16, L = 0.15; threshold 0.839 V, a2
*   swings 0.00 to 1.80 V. Share 0.44 ps, the largest. With inverter 2 on
*   a1 directly (no C2, Rf2) the whole buffer gave 0.75 ps, with them
*   0.60 ps (seed 1). L = 0.3 here (in a sizing with inverter 1 at W =
*   6/12 and inverter 2 at W = 4/8) made a2 slow: 360 ps of delay, 2.9 ps
*   sigma.
* - Inverter 3 W = 6/12 and inverter 4 W = 14/28, L = 0.15: out swings
*   -0.04 to 1.86 V into 150 fF at 2.0 GHz; inverter 3's share 0.21 ps.
* - Dummy on inn: Cd 12 x 12 um MIM, Rd 7 um of 0.35 um xhigh_po to vdd,
*   Mdc W = 24, L = 0.3 (the gate area of inverter 1).
* - Larger inverters 1 and 2 (W = 10/20 and 16/32, Cp 14 x 14, C2 12 x
*   12, no dummy) gave 0.50 and 0.72 ps in the 16-buffer runs (seeds 1
*   and 2, against 0.60 and 0.79 ps here) and 0.14 mA more, and 4.32 ps
*   on the quad bench's 30 seeds against 3.74 ps here: not told apart
*   within the scatter, not kept.
* - The whole buffer: 266 ps from the input crossing to out at mid-swing;
*   delay sigma 0.60 and 0.79 ps (seeds 1 and 2; the first cut gave 1.18
*   ps with seed 1).
* - Supply current of one phase buffer (benches/div.sp, 2.0 GHz into 150
*   fF): i_buf_ma = 1.177 (typical), 1.110 (slow), 1.254 (fast); the first
*   cut drew 1.940, 1.691, 2.219. Area: 352 um2 of MIM and 35 um2 of gate
*   a buffer (the first cut: 108 um2 of MIM, 88 um2 of 1.41 um xhigh_po,
*   286 um2 of gate).
* - The divider chain on these buffers (benches/div.sp, typical, slow,
*   fast): div2_fmax_ghz = 6.5, 5.5, 8 (the first cut 8, 7, 10: the
*   coupling capacitors load the divider more), div2_fmin_ghz = 0.25 at
*   all three, div8_fmax_ghz = 6, 5, 7, and the nominal point divides by
*   32 through the feedback buffer at every corner.
* - Quadrature with these buffers (benches/quad.sp): spacing_err_ps =
*   0.243 (typical), 0.384 (slow), 0.283 (fast) with nominal devices; with
*   the kit's mismatch, 30 seeds at typical, mean 1.92 ps, sigma 0.61 ps,
*   3-sigma figure 3.74 ps against the row's 4 ps; rerun after the
*   oscillator changed (a new draw of the same seeds): mean 1.59 ps, sigma
*   0.81 ps, 3-sigma 4.02 ps; nominal then 0.230, 0.351 and 0.271 ps at
*   typical, slow and fast. At the limit, no margin
*   (docs/failures/quad-buffer-mismatch.md, attempt 2).
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt cml2cmos inp inn out iref vdd vss
* inverter 1, self-biased, AC-coupled from inp
XCp inp g1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRf g1 a1 vss sky130_fd_pr__res_xhigh_po_0p35 l=7
XMn1 a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 a1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* inverter 2, self-biased, AC-coupled from a1
XC2 a1 g2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRf2 g2 a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7
XMn2 a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2 a2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* inverters 3 and 4 to 150 fF
XMn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* dummy load on inn (inp's coupling capacitor onto a gate of inverter 1's area)
XCd inn dn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRd dn vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=7
XMdc vss dn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* the bias block's current ends in the diode
XMd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cml2cmos
