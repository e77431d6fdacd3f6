* cp: current-steering charge pump of the Slorq PLL
*
* Topology (current steering with an active dump node, the Slorq
* specification's refined block; the charge-pump chapter of "Design of a Phase
* Locked Loop for a Low Power Transceiver" discusses the variants, Fig. 3.2(a)
* and (b)):
* - iref (20 uA sourced in by the bias block) enters an NMOS diode of 4 unit
*   cells. Unit cells are nfet_01v8 w=3 l=2 and pfet_01v8_lvt w=12 l=2, 5 uA
*   each. An NMOS leg of 16 cells copies 80 uA into a PMOS diode of 16 cells
*   (vbp), the PMOS reference.
* - Binary legs of 5, 10, 20 and 40 cells (25, 50, 100, 200 uA) on each side,
*   enabled by icp0..icp3 (icp0 the LSB) and en: each bit gates its legs' gate
*   line to vbn/vbp through a transmission gate, or pulls it to vss/vdd.
*   Icp = 25 uA x code. All NMOS legs join at sn, all PMOS legs at sp.
* - Steering: sp is switched to out or to the dump node by a PMOS pair (gates
*   guo, gud), sn by an NMOS pair (gdo, gdd); the current never stops, so
*   the mirrors stay in saturation and sp/sn do not move when a pulse starts.
* - A unity-gain follower drives the dump node to the voltage of out: an
*   NMOS-input (nfet_01v8_lvt) and a PMOS-input (pfet_01v8_lvt, body at its
*   source) five-transistor OTA in parallel, so that one of them is active
*   from 0.2 to 1.6 V. Each tail is 25 uA plus 25 uA x code (the same gated
*   lines), so the follower can carry the whole pump current into or out of
*   the dump node when only one side points at out. 1 pF MIM on dump.
* - One gate per switch drive (NAND2/NOR2), gated by run = en and not
*   cal_hold: guo = NAND(up, run), gud = NOR(upb, runb), gdo = NOR(dnb, runb),
*   gdd = NAND(dn, run). While run is low both currents go to dump.
* - cal_hold (with en): the follower input switches from out to a
*   res_high_po divider at vdd/2, and a transmission gate ties dump to out, so
*   the follower holds out at about 0.9 V with up to the tail current.
* - en low: all legs and both follower tails off, hold gate open; out is left
*   undriven.
*
* Sizes and the figures they were set for (benches/cp.sp unless said):
* - Cells l=2 um: output resistance for the tuning range. Measured at
*   typical, code 8: UP and DN within 10 % of their 0.9 V values from
*   vout = 0.20 V (the sweep's bottom) to 1.56 V; slow 0.22 to 1.45 V, fast
*   0.20 to 1.60 V.
* - PMOS cell w=12 (Vsg 0.645 V at 5 uA, vbp = 1.155 V) and PMOS switches
*   w=20 l=0.35: headroom at vout = 1.4 V, where the switch drops 36 mV
*   (sp = 1.436 V) (op runs of this bench's circuit at typical).
* - NMOS cell w=3 (vbn = 0.723 V at 5 uA); NMOS switches nfet_01v8_lvt w=5
*   l=0.15 drop under 40 mV at vout = 0.4 V.
* - XMNRP w=2.92 (not 3): trims the PMOS reference for the channel-length
*   error of that leg; mismatch_pct = 0.12 at typical (0.40 slow, 0.91 fast);
*   i_up_ua = 201.2, i_dn_ua = 201.0, i_code1_ua = 25.28, i_code15_ua = 375.4.
* - PMOS reference branch of 16 cells (80 uA), not 4: with 4 cells, 10
*   mismatch seeds at typical gave mismatch_pct sigma 0.75 % and a worst of
*   2.07 %; with 16, sigma 0.33 % and a worst of 0.96 % (signoff sim
*   --samples 10).
* - Drivers: NAND 5/5 on up and dn, NOR n2/p9 on upb and dnb (equal loads on
*   the PFD's four lines); sized so that UP-only and DN-only 150 ps pulses
*   deliver equal charge. Lock-like pulses (both 150 ps, 125 MHz, code 8):
*   q_net_fc = 0.95 at vout 0.9 V (DN wins), q_net_worst_fc = 6.8 over
*   0.4/0.9/1.4 V at typical (7.7 slow, 7.5 fast); over 10 mismatch seeds
*   q_net_fc reaches 2.3.
* - Follower: input pairs w=5x8 l=0.5 (NMOS) and w=10x8 l=0.5 (PMOS); dump
*   tracks out within 37 mV at 0.4 V, 4 mV at 0.9 V, 16 mV at 1.4 V with the
*   pump idle, and within 170 mV while it carries the whole code-8 current
*   (op runs at typical).
* - cal_hold divider: two res_high_po_0p35 l=50 (50.7 kohm each with the
*   kit's models at typical, 17.7 uA only while holding: op run of the pump
*   alone, en and cal_hold high, code 8); v_hold_v = 0.904, i_hold_ua = 424
*   (drive at 0.4 and 1.4 V) at typical; 0.859 V slow, 0.949 V fast.
* - Hold-input gate regular-Vt: off-state leakage i_leak_na = 0.13 at typical
*   (0.52 slow, 0.017 fast).
* - Supply current at code 8, pump idle: 450 to 670 uA over vout 0.4 to 1.4 V,
*   the 20 uA iref included, with the 20 uA PMOS reference branch (op runs
*   at typical); the 80 uA branch adds 60 uA.
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd vss

* ---- control logic (minimum-length kit inverters, NAND2, NOR2) ----
* enb = not en ; eni = buffered en ; calb = not cal_hold
XMNI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI2 eni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI2 eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI3 calb cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI3 calb cal_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* run = NOR(enb, cal_hold): pumping allowed ; runb = not run
XMNR1 run enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNR2 run cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPR1 nr1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPR2 run cal_hold nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI4 runb run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI4 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* hold = NOR(enb, calb): en and cal_hold ; holdb = not hold
XMNH1 hold enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNH2 hold calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPH1 nh1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPH2 hold calb nh1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI5 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI5 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* ---- switch drivers: one gate each, fast input next to the output ----
* guo = NAND(up, run): UP output switch gate (PMOS, on when low)
XMNU1 guo up nu1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMNU2 nu1 run vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMPU1 guo up vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMPU2 guo run vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
* gud = NOR(upb, runb): UP dump switch gate (PMOS, on when low)
XMNV1 gud upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNV2 gud runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPV2 nv1 runb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
XMPV1 gud upb nv1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* gdo = NOR(dnb, runb): DN output switch gate (NMOS, on when high)
XMNW1 gdo dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNW2 gdo runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPW2 nw1 runb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
XMPW1 gdo dnb nw1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* gdd = NAND(dn, run): DN dump switch gate (NMOS, on when high)
XMNX1 gdd dn nx1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMNX2 nx1 run vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMPX1 gdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMPX2 gdd run vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* ---- bias: NMOS diode at iref, gated gate lines ----
* unit cell: NMOS w=3 l=2 and PMOS (lvt) w=12 l=2, 5 uA each
XMND iref iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
* vgne: vbn (= iref) passed when en, else pulled to vss
XMTNE vgne eni iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTPE vgne enb iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPDE vgne enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* PMOS reference: 80 uA from a PMOS diode of 16 cells into an NMOS leg of 16 cells
XMNRP vbp vgne vss vss sky130_fd_pr__nfet_01v8 w=2.92 l=2 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 mult=16 m=16
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16
XMPUE vbp eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* per bit k: onb_k = NAND(icp_k, en), on_k = not onb_k;
* vgn_k = vbn when on, else vss ; vgp_k = vbp when on, else vdd
XMNB0a onb0 icp0 nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB0b nb0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB0a onb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB0b onb0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB0c on0 onb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB0c on0 onb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMTN0n vgn0 on0 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN0p vgn0 onb0 iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKN0 vgn0 onb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP0n vgp0 on0 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP0p vgp0 onb0 vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKP0 vgp0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

XMNB1a onb1 icp1 nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB1b nb1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB1a onb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB1b onb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB1c on1 onb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB1c on1 onb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMTN1n vgn1 on1 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN1p vgn1 onb1 iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKN1 vgn1 onb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP1n vgp1 on1 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP1p vgp1 onb1 vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKP1 vgp1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

XMNB2a onb2 icp2 nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB2b nb2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB2a onb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB2b onb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB2c on2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB2c on2 onb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMTN2n vgn2 on2 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN2p vgn2 onb2 iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKN2 vgn2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP2n vgp2 on2 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP2p vgp2 onb2 vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKP2 vgp2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

XMNB3a onb3 icp3 nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB3b nb3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB3a onb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB3b onb3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNB3c on3 onb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPB3c on3 onb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMTN3n vgn3 on3 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN3p vgn3 onb3 iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKN3 vgn3 onb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP3n vgp3 on3 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTP3p vgp3 onb3 vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKP3 vgp3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* ---- binary current legs: 25 uA = 5 cells; legs of 5, 10, 20, 40 cells ----
XMNL0 sn vgn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=5 m=5
XMNL1 sn vgn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=10 m=10
XMNL2 sn vgn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=20 m=20
XMNL3 sn vgn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=40 m=40
XMPL0 sp vgp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=5 m=5
XMPL1 sp vgp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=10 m=10
XMPL2 sp vgp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=20 m=20
XMPL3 sp vgp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=40 m=40

* ---- steering switches ----
XMPSO out guo sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XMPSD dump gud sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XMNSO out gdo sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
XMNSD dump gdd sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* ---- dump-node follower: NMOS-input and PMOS-input 5T OTAs in parallel ----
* OTA A tail: 25 uA base plus 25 uA x code
XMTA ta vgne vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=5 m=5
XMTA0 ta vgn0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=5 m=5
XMTA1 ta vgn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=10 m=10
XMTA2 ta vgn2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=20 m=20
XMTA3 ta vgn3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=40 m=40
XMA1 am inp ta vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
XMA2 dump dump ta vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
XMA3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
XMA4 dump am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
* OTA B tail: 25 uA base plus 25 uA x code
XMTB tb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=5 m=5
XMTB0 tb vgp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=5 m=5
XMTB1 tb vgp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=10 m=10
XMTB2 tb vgp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=20 m=20
XMTB3 tb vgp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=40 m=40
XMB1 bm inp tb tb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XMB2 dump dump tb tb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XMB3 bm bm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMB4 dump bm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* dump node capacitor, about 1 pF
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1

* ---- cal_hold: follower input switched from out to a mid-supply divider,
* and the follower output tied to out ----
XMG1n inp holdb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG1p inp hold out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG2n inp hold vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG2p inp holdb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG3n out hold dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMG3p out holdb dump vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XRT vdd vref vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB vref vrb vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XMNF vrb hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
.ends cp
