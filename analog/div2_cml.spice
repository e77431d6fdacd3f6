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
*   mA a latch; i_div2_ma = 2.562 (slow 2.435, fast 2.648; supply of the
*   quadrature divider, without the 50 uA into iref, 4.0 GHz, 0.5 V-peak
*   sine a side; benches/div.sp). The tail drains sit at 0.31 to 0.47 V
*   (quad bench).
* - Loads Rm, Rs 2.5 um of 2.85 um res_high_po, and the latch devices
*   (Mc, Md, Mr) W = 16, L = 0.15: a 0.55 V single-ended swing (qi 1.25 to
*   1.80 V, qq 1.25 to 1.79 V, quad bench), on which the phase buffers
*   swing -0.02 to 1.84 V (the first sizes, kept).
* - Input range (benches/div.sp, 0.35 V peak a side: below 0.413 V, the
*   oscillator's smallest single-ended peak at slow over every band and
*   vtune 0 V to vdd on benches/osc.sp, and below the 0.373 V of the
*   oscillator before its varactors were redrawn): the divider divides at every swept point from 0.5 to
*   7.5 GHz at typical (div2_fmin_ghz = 0.5, div2_fmax_ghz = 7.5), 0.5 to
*   6.5 GHz at slow and 0.5 to 10 GHz at fast (10 the top of the sweep);
*   at the 4.1 GHz it must take, 1.6 times at slow. At 4.0 GHz it divides
*   down to div2_amin_v = 0.04 V peak a side at typical, 0.02 V at slow
*   (the bottom of the sweep) and 0.05 V at fast. At slow, against the
*   0.413 V smallest tank peak there, the margin is 0.39 V or more (a
*   factor of 20 or more); the smallest tank peak at typical and fast is
*   not a figure of this bench, and 0.35 V a side divides over the whole
*   0.5 to 6.5 GHz range at every corner. The latch pair
*   oscillates alone (no input: 2.05 GHz at slow, 2.46 GHz at typical,
*   2.99 GHz at fast; development runs of benches/div.sp's circuit, 20 ns,
*   I pair's crossings over 10 to 20 ns), so a small input near twice that
*   frequency locks it: this is why the smallest amplitude at 4.0 GHz is
*   lowest at slow. The same bench prints this block's device voltages
*   (largest over both div2_cml, the second with rl = 4.5 as below, 6 to
*   22 ns): vgs_div2_v = vgd_div2_v = 1.489 V, vgb_div2_v = 1.789 V,
*   vds_div2_v = 1.183 V at typical (slow 1.445, 1.445, 1.678, 1.191; fast
*   1.516, 1.516, 1.899, 1.108); the quad bench (its second divider at the
*   default loads) gives 1.423, 1.423, 1.796, 1.142 at typical and vgb
*   1.909 V at fast. Against the 1.95 V rating that benches/div.sp states
*   (SkyWater's SKY130 device documentation) every figure is met; vgb at
*   fast is 0.01 to 0.02 V over the 1.89 V supply (the outputs' overshoot
*   on the data and latch gates; docs/failures/device-voltage-beyond-rails.md).
* - Mismatch: with the phase buffers that sensed one side (the cell before
*   the one in analog/cml2cmos.spice), mismatch in every block but the
*   buffers gave 2.23 ps at 3 sigma over 10 seeds on the quad bench; the
*   buffers now sense each pair's difference, which takes most of this
*   block's one-sided part out (docs/failures/quad-buffer-mismatch.md,
*   attempt 4).
* - Clock coupling: MIM 8 x 8 um, bias resistors Rbp, Rbn 3 um of 0.35 um
*   xhigh_po, vb divider Rvt 4 um and Rvb 8 um of 0.35 um xhigh_po with an
*   8 x 8 um MIM: the clock gates swing 0.77 to 1.71 V about vb = 1.22 V
*   for a tank swing of 0.46 to 1.67 V (quad bench). An offset held on the
*   coupling capacitors decays with a 3 to 4 ns time constant
*   (docs/failures/quad-bench-start-transient.md). Master and slave share
*   vb, so its mismatch moves both clock pairs alike.
* - Dummy Mdp, Mdn W = 30, L = 0.15: a gate over a channel held at vss
*   loads more than the same width of switching clock devices; spacing
*   error 0.581 ps with 33 um (the first cut), 0.285 ps with 32 um, 0.075 ps
*   with 31 um (quad bench with the first cut of the phase buffers, at the
*   time; docs/failures/div-q-dummy-load.md). With the differential phase
*   buffers and the second divider at its earlier 2.5 um loads, 0.295 ps
*   at 31 um. The second divider's rl = 4.5 um loads (below) change what
*   its clock input loads the I pair with (its internal swing, through the
*   clock devices' gate-drain capacitance): at 31 um the quad bench's
*   nominal spacing error at typical rose to 0.607 ps; a development sweep
*   of the dummy's width (the quad bench's deck at typical, nominal, the
*   second divider at rl = 4.5, 2026-12-21) gave 4.89 / 2.13 / 0.95 / 0.67
*   / 0.40 / 0.34 / 0.61 / 1.12 / 1.62 / 2.75 / 4.32 ps at 15 / 23 / 27 / 28
*   / 29 / 30 / 31 / 33 / 35 / 40 / 48 um: 30 um is kept.
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
* Parameter rl: the length of the four load resistors Rm1, Rm2, Rs1, Rs2
* (um of 2.85 um res_high_po), 2.5 by default: the quadrature divider (xdivq
* of the analog top) takes the default, and every figure above is of it.
* The second divider of the feedback chain (xdivf) takes rl = 4.5:
* - Why: with 2.5 um loads in that place the chain did not divide at 85 C
*   and 1.89 V, ff and tt (docs/failures/pvt-div2-feedback-ff-hot.md). Its
*   clock is the first divider's single-ended swing through the 8 x 8 um
*   couplings (at ff, 85 C, 1.89 V: qi 1.425 to 1.871 V, the clock gates
*   1.095 to 1.418 V), and its own swing there (fi 1.648 to 1.684 V) was
*   too small to switch the other latch's data pair. The loads set that
*   swing; the tails, and so the supply current, are the default's.
* - What it leaves alone: the clock input's devices (couplings, bias
*   resistors, vb divider, clock devices Mc W = 16) are the default's; the
*   load they put on the first divider's I pair still moves with the
*   larger swing, which the dummy's width (above) now matches. The second
*   divider's Q pair keeps its dummy, so both its latches carry the same
*   loads.
* - Figures (development runs of benches/div.sp's nominal point, 4.0 GHz,
*   0.5 V-peak tank drive, 22 ns, the second divider's loads alone varied):
*   at ff, 85 C, 1.89 V loads of 3.0 um did not divide, 3.5 um did (fi
*   1.313 to 1.854 V) and 4.5 um did (fi 1.178 to 1.867 V): the chosen
*   loads divide there with 22 % less resistance. With tails of 18 units
*   (0.9 mA a latch) 4.0 um did not divide and 5.0 um did: the swing (tail
*   current times load) is what counts. With 4.5 um fi runs 0.772 to
*   1.683 V at ss, -40 C, 1.71 V (the largest swing) and 1.050 to 1.862 V
*   at tt, 85 C, 1.89 V.
.subckt div2_cml ckp ckn ip in qp qn iref vdd vss rl=2.5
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
XRm1 vdd ip vss sky130_fd_pr__res_high_po_2p85 l={rl}
XRm2 vdd in vss sky130_fd_pr__res_high_po_2p85 l={rl}
* slave latch: transparent while ckn high, qp <- ip
XMc3 sa ckni ts vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc4 sb ckpi ts vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd3 qn ip sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd4 qp in sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr3 qp qn sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr4 qn qp sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRs1 vdd qp vss sky130_fd_pr__res_high_po_2p85 l={rl}
XRs2 vdd qn vss sky130_fd_pr__res_high_po_2p85 l={rl}
* dummy clock-input load on the Q pair (for the next divider's clock input on I)
XCdp qp dgp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCdn qn dgn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRdp dgp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRdn dgn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XMdp vss dgp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMdn vss dgn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends div2_cml

