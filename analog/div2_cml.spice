* div2_cml: CML master-slave divide-by-2. As the quadrature divider it is
* clocked by the oscillator's tank (4.0 GHz) and gives I (ip, in) and Q (qp,
* qn) at 2.0 GHz; as the second divider it is clocked by the first one's I
* pair and gives 1.0 GHz on its I pair.
*
* Topology
* - Clock input: ckp and ckn AC-coupled (MIM) onto ckpi and ckni, each
*   biased through a resistor from vb; vb from a resistor divider vdd-vb-vss
*   decoupled by a MIM.
* - Bias: diode Md at iref (50 uA from the bias block); each latch's tail
*   (Mtm, Mts) is 25 units of it.
* - Master latch (transparent while ckp is high, ip <- qn): clock pair
*   Mc1/Mc2 on the tail, data pair Md1/Md2 on the slave's outputs,
*   regenerative pair Mr1/Mr2, res_high_po loads Rm1/Rm2. Slave latch
*   (transparent while ckn is high, qp <- ip): Mc3/Mc4, Md3/Md4, Mr3/Mr4,
*   Rs1/Rs2. The master's outputs are I, the slave's Q.
* - Dummy load on the Q pair: the I pair clocks the next divider (in the
*   quadrature divider, the second div2_cml's clock input: an 8 x 8 MIM, a
*   3 um bias resistor and 32 um of clock-device gates on each side), so
*   the Q pair carries a dummy of the same MIM and resistor (to this cell's
*   vb) into one NMOS gate (Mdp, Mdn) with source, drain and bulk on vss.
*
* Sizes and the figures they give (typical corner; "quad bench" is
* benches/quad.sp's circuit with nominal devices, 12 to 20 ns)
* - Tails Mtm, Mts W = 100, L = 0.5, 25 units of Md (W = 4, L = 0.5): 1.25
*   mA a latch; i_div2_ma = 2.561 (slow 2.433, fast 2.647; supply of the
*   quadrature divider, without the 50 uA into iref, 4.0 GHz, 0.5 V-peak
*   sine a side; benches/div.sp). The tail drains sit at 0.31 to 0.47 V
*   (quad bench).
* - Loads Rm, Rs 2.5 um of 2.85 um res_high_po, and the latch devices
*   (Mc, Md, Mr) W = 16, L = 0.15: a 0.52 V single-ended swing (qi 1.26 to
*   1.78 V, qq 1.26 to 1.77 V, quad bench), on which the phase buffers
*   swing -0.03 to 1.84 V (the first sizes, kept). The divider divides a
*   0.4 V-peak sine a side (below the oscillator's smallest swing,
*   vamp_min_v = 0.563 V, slow 0.489 V, on benches/osc.sp) at every swept
*   point from 0.5 to 8 GHz (div2_fmin_ghz = 0.5, div2_fmax_ghz = 8 on
*   benches/div.sp; slow: 0.25 and 7; fast: 0.25 and 10, both ends of the
*   sweep), at least 1.7 times the 4.1 GHz it must take. With the kit's
*   mismatch on this block alone, the quadrature divider moved the spacing
*   errors by at most 0.43 ps (3 seeds; development runs of the quad
*   bench, the other blocks on nominal device models): the phase buffers,
*   not this block, set quad.spacing_err_ps
*   (docs/failures/quad-buffer-mismatch.md).
* - Clock coupling: MIM 8 x 8 um, bias resistors Rbp, Rbn 3 um of 0.35 um
*   xhigh_po, vb divider Rvt 4 um and Rvb 8 um of 0.35 um xhigh_po with an
*   8 x 8 um MIM: the clock gates swing 0.75 to 1.73 V about vb = 1.22 V
*   for a tank swing of 0.44 to 1.68 V (quad bench). An offset held on the
*   coupling capacitors decays with a 3 to 4 ns time constant
*   (docs/failures/quad-bench-start-transient.md). Master and slave share
*   vb, so its mismatch moves both clock pairs alike.
* - Dummy Mdp, Mdn W = 31, L = 0.15: a gate over a channel held at vss
*   loads more than the same width of switching clock devices; spacing
*   error 0.581 ps with 33 um (the first cut), 0.285 ps with 32 um, 0.075 ps
*   with 31 um (quad bench; docs/failures/div-q-dummy-load.md).
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt div2_cml ckp ckn ip in qp qn iref vdd vss
* clock input: AC coupling (MIM) onto gates biased at vb from a resistor divider
XCcp ckp ckpi sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCcn ckn ckni sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRbp ckpi vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRbn ckni vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRvt vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRvb vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* bias: diode at iref, tails mirrored 25x
XMd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm tm iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMts ts iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* master latch: transparent while ckp high, ip <- qn
XMc1 ma ckpi tm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc2 mb ckni tm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd1 in qn ma vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd2 ip qp ma vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr1 ip in mb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr2 in ip mb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRm1 vdd ip vss sky130_fd_pr__res_high_po_2p85 l=2.5
XRm2 vdd in vss sky130_fd_pr__res_high_po_2p85 l=2.5
* slave latch: transparent while ckn high, qp <- ip
XMc3 sa ckni ts vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc4 sb ckpi ts vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd3 qn ip sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd4 qp in sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr3 qp qn sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr4 qn qp sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRs1 vdd qp vss sky130_fd_pr__res_high_po_2p85 l=2.5
XRs2 vdd qn vss sky130_fd_pr__res_high_po_2p85 l=2.5
* dummy clock-input load on the Q pair (for the next divider's clock input on I)
XCdp qp dgp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCdn qn dgn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRdp dgp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRdn dgn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XMdp vss dgp vss vss sky130_fd_pr__nfet_01v8 w=31 l=0.15 ad=8.99 as=8.99 pd=62.58 ps=62.58
XMdn vss dgn vss vss sky130_fd_pr__nfet_01v8 w=31 l=0.15 ad=8.99 as=8.99 pd=62.58 ps=62.58
.ends div2_cml
