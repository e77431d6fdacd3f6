* phsel: the phase-switching stage of the fractional-N feedback divider. It
* picks one of the quadrature divider's four 2.0 GHz phases (I = qi - qib,
* Q = qq - qqb, IB = qib - qi, QB = qqb - qq) as the clock (op, on) of the
* feedback chain's second div2_cml, and steps it one phase (125 ps, half an
* oscillator cycle) at a time on request of the logic (ph_n, ph_adv).
*
* Ports: qi qib qq qqb (the quadrature divider's pairs), op on (to the
* second div2_cml's ckp, ckn), ph_adv ph_n0 ph_n1 ph_n2 (the logic's
* request, CMOS), fck (the feedback cml2cmos's 1.0 GHz output, the clock of
* the control), iref (50 uA from the bias block: a tenth output is needed
* there), vdd vss. Added beyond the specification's page of blocks: fb (div8_tspc's
* output: the stage finds the period's slots from it) and rstb (rst_div of
* the top, active low: clears the control and holds the stage at I).
*
* Topology
* - Two tails, one for each input pair: the I tail (on qi, qib) and the Q
*   tail (on qq, qqb), each a mirror of iref (Mti, Mtq). Each tail feeds
*   three differential pairs on the same two input nets through three
*   steering devices (Msis, Msic, Msid): the straight pair (drains op, on:
*   I), the crossed pair (drains swapped: IB) and the dummy pair (drains
*   into the tail's own dummy loads, the output's resistors with a MIM). The
*   Q tail the same (Q, QB, dummy). I = I tail straight and Q tail to its
*   dummy; Q = Q tail straight, I tail dummy; IB = I tail crossed; QB = Q
*   tail crossed.
* - Every input pair's tail current flows at all times, into the output or
*   into its dummy load, whatever is selected.
* - A step moves one tail from the output to its dummy and the other from
*   its dummy to the output (I -> Q: the I tail leaves, the Q tail enters).
*   The steering gates are driven by asymmetric gates: the one that turns on
*   rises through a 1/0.15 PMOS, the one that turns off falls through a weak
*   NMOS into its gate and a 3 x 3 um MIM, so that for a few hundred ps both
*   conduct and the output current is a weighted sum of the two adjacent
*   phases; the output's zero crossings then move from the one phase's to
*   the other's. The steering does not wait for a window in the 2 GHz cycle
*   (no flop runs in the phases' domain): where in the cycle a step begins
*   does not decide whether it is clean. What the bench shows: no glitch
*   at the three corners (below); the output's shortest half period while
*   advancing 4 steps was 106 ps at typical, 123 ps at slow and 158 ps at
*   fast (a development deck of benches/phsel.sp's first 40 ns, this file),
*   which the second div2_cml (rl = 4.5) divided at all three.
* - Control (static CMOS, positive-edge master-slave flops with an
*   asynchronous clear, clocked by fck through two inverters): fb is
*   sampled on fck (d1, then d2 through two inverters); s3 = d1 and not d2,
*   registered (slot3), is high from the 2nd to the 3rd rising edge of fck
*   after fb's rising edge (fb rises after an fck edge, so it is sampled
*   low on that edge and high on the next four). On the 3rd edge the stage
*   steps if ph_n > 0, reading ph_n and ph_adv then (2.5 ns or more after
*   fb's edge at the three corners; the logic presents the request after
*   fb's falling edge of the period before, rtl/ssc_ctrl.sv), and
*   loads the rest of the request into a 3-bit shift register P (ph_n >= 2,
*   >= 3, >= 4) and the direction into A; on each of the next three edges
*   it steps if P0 is set, and P shifts. Slots implemented: the steps of a
*   request fall on the 3rd, 4th, 5th and 6th rising edges of fck after
*   fb's rising edge (slots 3 to 6 of the period's eight), one a slot, the
*   first ph_n of them; the output's phase moves within the following fck
*   cycle (the counter's flops change 0.30 to 0.33 ns after the fck edge at
*   typical, 0.39 to 0.44 ns at slow, 0.22 to 0.27 ns at fast; the
*   development deck above).
* - Phase register: a 2-bit Johnson counter (a, b): I = 00, Q = 01, IB = 11,
*   QB = 10; a retard step (ph_adv = 0) is a <- b, b <- not a, an advance
*   a <- not b, b <- a. One bit changes a step, so the decode (NAND gates)
*   moves each steering gate at most once a step, without a hazard. From
*   the counter's flops to their inputs there are two transmission-gate
*   multiplexers and two inverters: while advancing, the fck period is
*   875 ps (docs/failures/phsel-control-timing.md).
* - The quadrature divider's Q pair carries a dummy of the second div2_cml's
*   clock input (its MIM, bias resistor and NMOS gate, analog/div2_cml.spice).
*   That input now hangs on this stage's output, so the I pair carries here
*   a copy of the same dummy (Mri, Mrib through 8 x 8 um MIMs and 3 um
*   xhigh_po to a local divider vbr, as the divider's own vb) to keep the
*   four nets' loads equal.
*
* Loads on the inputs, whatever is selected: each of qi, qib, qq, qqb
* carries three NMOS gates of W = 6, L = 0.15 (one of them in the pair that
* conducts, two in pairs whose steering device is off); qi and qib carry
* besides the copy of the Q pair's dummy (an 8 x 8 um MIM into 3 um of
* xhigh_po and an NMOS gate W = 30, L = 0.15). The conducting pair's drains
* swing on the output or on that tail's dummy loads (the same resistors;
* the dummy MIM 5 x 5 um against the second divider's clock input).
*
* Sizes and the reasons
* - Tails 10 units of the 50 uA diode (W = 40 against 4, L = 0.5): 0.5 mA a
*   tail, 1.0 mA for the two, within the stage's 3 mW.
* - Loads 7.5 um of 2.85 um res_high_po (1.0 kohm at typical): a 0.5 V
*   swing a side at the full tail current; op - on swung -0.48 to +0.47 V
*   (a development deck of the first cut, whose analog part is this one's;
*   typical).
* - Input devices W = 6, L = 0.15: the pairs switch most of their current
*   on the divider's 0.47 V peak differential swing and load each input net
*   with 0.9 um2 of gate a device.
* - Steering devices W = 4, L = 0.15; their drivers: pull-up PMOS 1/0.15,
*   pull-down NMOS 0.42/0.5 (NAND drivers 0.42/0.25 twice in series) into
*   the gate and a 3 x 3 um MIM: with a weaker pull-up the gate turning off
*   fell before the one turning on rose, and the tail's current stopped
*   (docs/failures/phsel-steering-driver-order.md); with the pull-down at
*   0.42/1 the output's phase at slow was still moving 1 ns after a step's
*   register had changed (the first cut's slow run).
* - Logic: NMOS 0.42/0.15, PMOS 0.84/0.15 (flop output NOR 1.68 in series,
*   clock inverters 0.84/1.68); the request inputs through 1 um of 0.35 um
*   xhigh_po into an NMOS and a PMOS gate (1/0.5 each), the NAND stacks'
*   inner node a PMOS gate (1/0.5), the request NOR's output and inner node
*   an NMOS and a PMOS gate (1/0.5): they take part of the edges' coupling
*   past the rails (device voltages below,
*   docs/failures/phsel-device-voltage.md).
* - Junction areas and perimeters (single fingers): ad = as = 0.29 W,
*   pd = ps = 2 W + 0.58 (um).
*
* Figures (benches/phsel.sp, `signoff sim` at each corner with a copy of
* signoff/slorq.toml that lists this cell and the bench; schematic;
* 2026-12-22; 66 feedback periods of requests from -4 to +4 (65 at fast),
* the 4.0 GHz ideal drive into the quadrature div2_cml):
*   figure                 typical   slow     fast
*   phsel_step0_ps (I->Q)  125.09    125.19   124.96
*   phsel_step1_ps (Q->IB) 124.90    124.79   125.03
*   phsel_step2_ps (IB->QB) 125.10   125.21   124.97
*   phsel_step3_ps (QB->I) 124.92    124.81   125.04
*   phsel_step_spread_ps   0.197     0.417    0.073
*   phsel_delay_ps         44.50     53.11    34.28
*   phsel_glitches         0         0        0
*   phsel_period_err_ps    9.90      13.51    11.91   (tolerance 31.25)
*   i_phsel_ma             1.194     1.124    1.243   (its own supply; the
*                                                      50 uA into iref not in it)
* At typical 1.194 mA is 2.15 mW at 1.8 V.
* - Device voltages (|Vgs| / |Vgd| / |Vgb| / |Vds|, V, every MOSFET of the
*   stage): benches/phsel.sp (6 to 60 ns, requests -4, +4, -2, +3) 1.944 /
*   1.946 / 1.944 / 1.947 (typical), 1.843 / 1.845 / 1.843 / 1.857 (slow),
*   2.041 / 2.041 / 2.041 / 2.043 (fast); benches/quad.sp (held at I, 12 to
*   20 ns) 1.901 / 1.926 / 1.901 / 1.932, 1.808 / 1.832 / 1.808 / 1.833,
*   1.992 / 2.021 / 1.992 / 2.027. Against the 1.95 V rating (the range in
*   which SkyWater's SKY130 documentation gives the SPICE models as valid,
*   not a reliability limit): met at typical and slow, over at fast by up to
*   0.09 V (the logic's nodes at its edges; open,
*   docs/failures/phsel-device-voltage.md).
* - Quadrature with the stage in place (benches/quad.sp, the stage held at
*   I; schematic): spacing_err_ps = 0.357 (typical), 0.230 (slow), 0.478
*   (fast), nominal devices (`signoff sim ... quad --corner X --samples 0`);
*   with the kit's mismatch at typical over the row's 30 seeds (`signoff
*   sim ... quad --corner typical --samples 30`): mean 1.280 ps, sigma 0.562
*   ps, 3-sigma 2.966 ps against the row's 4 ps, largest sample 2.50 ps (the
*   second divider on the I pair directly, before: 1.333 / 0.589 / 3.10 ps).
*   The lane phases' spacing error with the stage held at another phase
*   (development copies of that deck at typical, nominal, the decode
*   rewired so that the cleared state selects Q or IB): 0.523 ps at Q,
*   0.357 ps at IB, against 0.357 ps at I: the selection moves it by
*   0.17 ps.
.subckt phsel qi qib qq qqb op on ph_adv ph_n0 ph_n1 ph_n2 fck fb rstb iref vdd vss
* --- bias: diode at iref, two tails of 10 units ---
XMd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMti ti iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMtq tq iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- I tail: steering into straight (I), crossed (IB), dummy ---
XMsis sis gsi ti vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsic sic gci ti vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsid sid gdi ti vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMis1 on qi sis vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMis2 op qib sis vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMic1 op qi sic vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMic2 on qib sic vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMid1 dian qi sid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMid2 diap qib sid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- Q tail: steering into straight (Q), crossed (QB), dummy ---
XMsqs sqs gsq tq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsqc sqc gcq tq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsqd sqd gdq tq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqs1 on qq sqs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqs2 op qqb sqs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqc1 op qq sqc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqc2 on qqb sqc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqd1 dqan qq sqd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqd2 dqap qqb sqd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- output loads and the two tails' dummy loads (the same resistor and a MIM) ---
XRop vdd op vss sky130_fd_pr__res_high_po_2p85 l=7.5
XRon vdd on vss sky130_fd_pr__res_high_po_2p85 l=7.5
XRdip vdd diap vss sky130_fd_pr__res_high_po_2p85 l=7.5
XRdin vdd dian vss sky130_fd_pr__res_high_po_2p85 l=7.5
XRdqp vdd dqap vss sky130_fd_pr__res_high_po_2p85 l=7.5
XRdqn vdd dqan vss sky130_fd_pr__res_high_po_2p85 l=7.5
XCdip diap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdin dian vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdqp dqap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdqn dqan vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- copy of the quadrature divider's Q-pair dummy on the I pair ---
XCri qi dri sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCrib qib drib sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRri dri vbr vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRrib drib vbr vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XMri vss dri vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMrib vss drib vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRvt vdd vbr vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRvb vbr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
XCvb vbr vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* --- steering-gate drivers: fast rise, slow falling ramp ---
* gsi = not nsi, gci = not nci, gsq = not nsq, gcq = not ncq,
* gdi = nand(ncq, nsq) (I tail to dummy while Q is selected one way or the other),
* gdq = nand(nci, nsi)
XDsi nsi gsi vdd vss phsel_drvinv
XDci nci gci vdd vss phsel_drvinv
XDsq nsq gsq vdd vss phsel_drvinv
XDcq ncq gcq vdd vss phsel_drvinv
XDdi ncq nsq gdi vdd vss phsel_drvnand
XDdq nci nsi gdq vdd vss phsel_drvnand
XCgsi gsi vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCgci gci vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCgdi gdi vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCgsq gsq vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCgcq gcq vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCgdq gdq vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* --- decode of the Johnson counter (a, b): I 00, Q 01, IB 11, QB 10 ---
XNsi ab bb nsi vdd vss phsel_nand2
XNci a b nci vdd vss phsel_nand2
XNsq ab b nsq vdd vss phsel_nand2
XNcq a bb ncq vdd vss phsel_nand2
* --- clocks and clear ---
XIck1 fck ckb vdd vss phsel_inv wn=0.84 wp=1.68
XIck2 ckb ck vdd vss phsel_inv wn=0.84 wp=1.68
XIrst rstb rst vdd vss phsel_inv
* --- slot: fb sampled on fck (d1, d2); s3 = d1 and not d2, registered,
* is high from the 2nd to the 3rd rising edge of fck after fb's edge ---
XF1 fb d1 d1b ck ckb rstb rst vdd vss phsel_dffr
XIh1a d1 h1b vdd vss phsel_inv
XIh1b h1b h1 vdd vss phsel_inv
XF2 h1 d2 d2b ck ckb rstb rst vdd vss phsel_dffr
XNs2 d1 d2b s2b vdd vss phsel_nand2
XIs2 s2b s2 vdd vss phsel_inv
XF3 s2 slot3 slot3b ck ckb rstb rst vdd vss phsel_dffr
* --- the request inputs: each through 1 um of xhigh_po into an NMOS and a
* PMOS gate (1/0.5), which slow its edges inside the cell ---
XRrn0 ph_n0 rn0 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
XRrn1 ph_n1 rn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
XRrn2 ph_n2 rn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
XRrad ph_adv rad vss sky130_fd_pr__res_xhigh_po_0p35 l=1
XMcn0 vss rn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp0 vdd rn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn1 vss rn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp1 vdd rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn2 vss rn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp2 vdd rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcna vss rad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpa vdd rad vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- the request: ge1 = ph_n >= 1, ge2, ge3, ge4 = ph_n2 (ph_n <= 4) ---
XIn1 rn1 n1b vdd vss phsel_inv
XIn2 rn2 n2b vdd vss phsel_inv
XOn01 rn0 rn1 o01 vdd vss phsel_nor2
XNge1 o01 n2b ge1 vdd vss phsel_nand2
XNge2 n1b n2b ge2 vdd vss phsel_nand2
XNa10 rn1 rn0 a10b vdd vss phsel_nand2
XNge3 n2b a10b ge3 vdd vss phsel_nand2
XNp2 slot3 rn2 p2nb vdd vss phsel_nand2
XIp2 p2nb p2n vdd vss phsel_inv
* --- step, direction and the shift register P ---
XMxst slot3 slot3b ge1 p0 step stepb vdd vss phsel_mux2d
XMxad slot3 slot3b rad aq adv advb vdd vss phsel_mux2d
XMxp0 slot3 slot3b ge2 p1 p0n vdd vss phsel_mux2e
XMxp1 slot3 slot3b ge3 p2 p1n vdd vss phsel_mux2e
XFp0 p0n p0 p0b ck ckb rstb rst vdd vss phsel_dffr
XFp1 p1n p1 p1b ck ckb rstb rst vdd vss phsel_dffr
XFp2 p2n p2 p2b ck ckb rstb rst vdd vss phsel_dffr
XFa adv aq aqb ck ckb rstb rst vdd vss phsel_dffr
* --- the Johnson counter: retard a <- b, b <- not a; advance a <- not b, b <- a.
* adv is the live request on slot 3's edge (rad) and the stored one (aq)
* after it. From the flops a, b to their inputs: two transmission-gate
* multiplexers and two inverters (the fck period is 875 ps while advancing) ---
XTma adv advb bb b ma vdd vss phsel_tgmux
XTmb adv advb a ab mb vdd vss phsel_tgmux
XMxan step stepb ma a an vdd vss phsel_mux2e
XMxbn step stepb mb b bn vdd vss phsel_mux2e
XFja an a ab ck ckb rstb rst vdd vss phsel_dffr
XFjb bn b bb ck ckb rstb rst vdd vss phsel_dffr
.ends phsel

* steering-gate driver, inverting: PMOS 1/0.15 up, NMOS 0.42/0.5 down (the slow ramp)
.subckt phsel_drvinv in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phsel_drvinv

* steering-gate driver, NAND2: PMOS 1/0.15 each up, NMOS 0.42/0.25 twice in series down
.subckt phsel_drvnand a b out vdd vss
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna out a x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phsel_drvnand

.subckt phsel_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phsel_inv

.subckt phsel_nand2 a b y vdd vss
XMna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcpx vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phsel_nand2

.subckt phsel_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb y b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcny vss y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpy vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnx vss x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phsel_nor2

* NOR2 without the load devices (the flops' output stage)
.subckt phsel_nor2p a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends phsel_nor2p

* y = s ? i1 : i0 and yb = not y, select and its complement from outside
.subckt phsel_mux2d s sb i1 i0 y yb vdd vss
XMn1 i1 s x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 i1 sb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn0 i0 sb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp0 i0 s x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 x yb vdd vss phsel_inv
XI2 yb y vdd vss phsel_inv
.ends phsel_mux2d

* y = s ? i1 : i0, transmission gates alone (its output drives another multiplexer's input)
.subckt phsel_tgmux s sb i1 i0 y vdd vss
XMn1 i1 s y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 i1 sb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn0 i0 sb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp0 i0 s y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phsel_tgmux

* y = s ? i1 : i0, select and its complement from outside (a flop's q, qb)
.subckt phsel_mux2e s sb i1 i0 y vdd vss
XMn1 i1 s x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 i1 sb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn0 i0 sb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp0 i0 s x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 x xb vdd vss phsel_inv
XI2 xb y vdd vss phsel_inv
.ends phsel_mux2e


* positive-edge master-slave flop with asynchronous clear (rst high, rstb low: q = 0)
.subckt phsel_dffr d q qb ck ckb rstb rst vdd vss
* master: transparent while ck is low
XMn1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNm m rstb mb vdd vss phsel_nand2
XIm mb mf vdd vss phsel_inv
XMn2 mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: transparent while ck is high
XMn3 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOs s rst q vdd vss phsel_nor2p
XIs q qb vdd vss phsel_inv
XMn4 qb ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp4 qb ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phsel_dffr
