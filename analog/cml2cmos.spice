* cml2cmos: CML-to-CMOS buffer. Four of them are the phase buffers (I, Q,
* IB, QB, each into 150 fF of clock spine); a fifth turns the second
* div2_cml's 1.0 GHz output into the div8_tspc clock.
*
* Topology
* - Input: inp and inn AC-coupled (MIM) onto the gates gp, gn, each biased
*   through a resistor from vb; vb from a resistor divider vdd-vb-vss,
*   decoupled by a MIM. The output follows inp - inn (non-inverting).
* - First stage: NMOS differential pair (M1 on gp, M2 on gn) on a tail
*   mirrored from iref (Md, Mt), with a PMOS current-mirror load (M3 the
*   diode on M1's side, M4 on M2's side); single-ended output a.
* - Two CMOS inverters (Mn1/Mp1, Mn2/Mp2) from a to out.
*
* Sizes and the figures they give (typical corner; "quad bench" is
* benches/quad.sp's circuit with nominal devices, 12 to 20 ns; "16-buffer
* runs" are development runs of 16 of these buffers on one 2 GHz sine, 0.3 V
* peak a side through 50 ohm, each into 150 fF, with the kit's mismatch,
* which are not a bench of the project)
* - Coupling MIM 6 x 6 um, bias resistors 3 um of 0.35 um xhigh_po: gp
*   swings 0.97 to 1.32 V for the divider's 1.26 to 1.78 V (quad bench).
*   Mismatch of these parts moves a buffer's delay by 0.08 ps (resistors)
*   and 0.005 ps (MIM) sigma (16-buffer runs).
* - vb divider: Rvt 22.5 um and Rvb 40 um of 1.41 um xhigh_po, vb = 1.152
*   V (quad bench). The first cut had 4.5 and 8 um of 0.35 um xhigh_po
*   (the same ratio): its mismatch alone gave 1.60 ps sigma of delay, the
*   largest part of the 1.88 ps that the whole buffer gave; with 1.41 um
*   parts (about 20 times the area) the whole buffer gives 1.08 ps, delay
*   and current unchanged (16-buffer runs, 2 seeds;
*   docs/failures/quad-buffer-mismatch.md).
* - Tail: Mt is 30 units of the diode Md (W = 120 against 4, L = 2). With
*   the pair's gates at 1.15 V the tail node sits at 0.14 to 0.21 V (quad
*   bench), below the tail's saturation voltage (vdsat 0.38 V, vds 0.18 V
*   at the operating point with the inputs balanced): the tail is in triode
*   and carries 1.04 mA there, not the 1.5 mA of its ratio. A tail
*   of 12 units was slower (delay 208 against 175 ps) and matched worse
*   (16-buffer runs).
* - Pair M1, M2 W = 16, L = 0.3: 0.59 ps sigma of delay from their
*   mismatch (16-buffer runs); L = 0.15 or W = 24, 32 gained at most 10 %.
* - Mirror M3, M4 W = 40, L = 0.25: the mirror node sits at 0.50 to 0.73 V
*   (quad bench); 0.94 ps sigma of delay from their mismatch, now the
*   largest part; W = 80 or L = 0.5 gave more delay and more sigma
*   (16-buffer runs).
* - Inverters: Mn1/Mp1 W = 8/8, Mn2/Mp2 W = 14/28, L = 0.15: out swings
*   -0.03 to 1.84 V into 150 fF at 2.0 GHz (quad bench); 0.32 and 0.15 ps
*   sigma of delay from their mismatch (16-buffer runs).
* - Delay from the gp-gn crossing to out at mid-swing: 195 ps in the quad
*   bench (102 ps of it to a's crossing of 0.9 V). Supply current of one
*   phase buffer: i_buf_ma = 1.940 mA (slow 1.691, fast 2.219) at 2.0 GHz
*   into 150 fF (benches/div.sp; 1.943 mA with the first cut's vb divider).
* - Quadrature with these buffers (benches/quad.sp): spacing_err_ps =
*   0.076 (typical), 0.280 (slow), 0.227 (fast) with nominal devices;
*   with the kit's mismatch, 30 seeds at typical, mean 3.41 ps, sigma 1.30
*   ps, 3-sigma figure 7.30 ps against the row's 4 ps: unmet, limited by
*   this buffer (docs/failures/quad-buffer-mismatch.md).
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt cml2cmos inp inn out iref vdd vss
* AC coupling onto gates biased at vb (resistor divider, decoupled)
XCp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRbp gp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRbn gn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRvt vdd vb vss sky130_fd_pr__res_xhigh_po_1p41 l=22.5
XRvb vb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=40
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* tail: 30 units of the iref diode (in triode as biased, see above)
XMd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt tl iref vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
* differential pair with PMOS mirror load (diode on the inp side), output a non-inverting
XM1 dg gp tl vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 a gn tl vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 dg dg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 a dg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two inverters to 150 fF
XMn1 b a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 out b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends cml2cmos
