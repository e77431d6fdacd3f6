* vco: complementary cross-coupled LC oscillator core for the 4.0 GHz tank.
* The coil (cell coil) is outside this block, between tp and tn.
*
* Topology
* - Core: nfet_01v8_lvt cross-coupled pair (Mn1, Mn2) on an NMOS tail, and a
*   pfet_01v8 cross-coupled pair (Mp1, Mp2) from vdd; tank nodes tp, tn.
* - Bias: iref (100 uA sourced in by the bias block) into the diode Mdio;
*   the tail Mtail is 35 of its units (3.5 mA nominal). en gates both: Mden
*   in the diode's source and Mten in the tail's source. With en low no
*   current flows (the bias leg's current has nowhere to go), and the
*   varactor bias string is cut by Mben.
* - Coarse tuning: 4-bit binary switched MIM bank (bit k = 2^k units).
*   Each bit is tp - MIM - ca_k - NMOS switch (gate band_k) - cb_k - MIM - tn.
*   With band_k high two small NMOS (Mpd) hold ca_k, cb_k at vbz (about
*   0.14 V, the foot of the bias string). With
*   band_k low an inverter's output bandb_k turns on two NMOS (Mpu) that
*   hold ca_k, cb_k at vbl (about 0.97 V) through res_high_po resistors
*   (Rpu), so the switch is off with its gate at 0 V and its source and
*   drain 0.4 V or more above it. band0 is the LSB. Code 0 = all switched
*   capacitors off = highest frequency; code 15 = lowest.
* - Fine tuning: pfet_01v8 MOS varactors, source/drain/bulk (n-well) on
*   vtune, gates AC-coupled from the tank through MIM capacitors (Cc) and
*   biased through res_high_po resistors (Rb), in two equal groups biased
*   at two levels (vbl, vbh) from a res_high_po string. The two shifted C-V
*   curves add to a wider, monotonic curve. The frequency RISES with vtune
*   (KVCO > 0).
* - XCfix: fixed MIM across the tank that sets the centre frequency.
*
* Device voltages: the kit documents the 1.8 V devices (nfet_01v8,
* nfet_01v8_lvt, pfet_01v8) for |Vds| and |Vgs| from 0 to 1.95 V and Vbs
* from +0.3 to -1.95 V (SkyWater SKY130 device details, "Operating
* Voltages where SPICE models are valid"). benches/osc.sp prints the
* largest |V| between any two terminals of the bank switches, their pull
* devices and inverters, the core pairs and the varactors over every
* measured point (vdev_max_v): 1.80 V at typical, 1.71 V at slow, 1.90 V
* at fast, in the bank (its gates and inverters at the supply); the core
* pairs 1.74 / 1.62 / 1.85 V, the varactors 1.64 / 1.53 / 1.74 V. The
* first cut's bank held its off nodes at vdd, which swung to 2.3 V (2.3 to
* 2.5 V gate to drain).
*
* Sizes and the figures they were chosen for (benches/osc.sp unless said
* otherwise; typical corner, with the coil, the div2_cml load and vtune
* driven through the loop filter)
* - Mtail 35 x (W=20, L=0.5) from one such diode unit. Wide units and the
*   wide PMOS pair below keep the tail in saturation: the tail node sat at
*   0.25 to 0.28 V with W=10 units and a W=80 PMOS pair, and sits at 0.35
*   to 0.41 V as built (single-point transients of this block, coil and
*   divider). Oscillator supply current 3.53 mA (i_vco_ma, band 8, vtune
*   0.9 V; 3.43 slow, 3.62 fast), of which 0.22 mA is the bias string
*   below; the first cut drew 3.40 mA with a 10 uA string.
* - Mden, Mten W=20, L=0.15 per unit: matched enable switches, so the
*   mirror ratio is kept; en low gives 0.24 nA from the supply (operating
*   point, iref fed through 10.5 kohm from vdd, first cut of this block).
* - Mn1, Mn2 nfet_01v8_lvt W=60 (12 fingers), L=0.15, and Mp1, Mp2 pfet_01v8
*   W=160 (32 fingers), L=0.15: start-up in every sweep point at typical,
*   slow and fast; PMOS twice as wide as first tried (W=80) lifts the
*   tank's mean level from 0.89-0.92 V to 1.02 to 1.05 V (vcm_min_v,
*   vcm_max_v), which keeps the tail out of triode. Smallest single-ended
*   peak amplitude at tp over the sweep (vamp_min_v): 0.522 V
*   at typical, 0.425 V at slow, 0.612 V at fast, for the divider's clock
*   input (0.4 V or more wanted). This revision's bias string, Rb, bank
*   paths and vbz cost about 0.04 V of it at typical and 0.06 V at slow
*   (first cut: 0.563 and 0.489 V).
* - Varactor bias, sized for a settling time constant of a few ns at every
*   corner. The gates' mean level has no DC path but Rb: the tank's
*   common-mode steps (start-up, band changes, amplitude changes) reach
*   the gates through Cc, and a vtune step reaches them through the
*   varactors, and both decay only through Rb and the string. The gate
*   common mode of a group sees Rb/2 into its bias node, that node's
*   Thevenin resistance Rth and about 2 Cc + 2 Cvar + Cd, so its time
*   constant is about (Rb/2 + Rth)(2 Cc + 2 Cvar + Cd). The first cut (Rb
*   22.9 kohm, string Thevenin 44 and 29 kohm, Cc 0.98 pF, Cd 0.21 pF) gave
*   90 to 125 ns at typical: 8 MHz of drift after start-up and a vtune
*   pole-zero pair near 1.4 MHz, inside the loop's bandwidth.
*   . String Ru0/Ru1/Ru2/Ru3 = res_high_po_1p41 of 5.3/8.8/15.3/1.2 um
*     (1.50/2.30/3.80/0.56 kohm at typical, +16 % slow, -14 % fast),
*     0.22 mA: vbh 1.47 V, vbl 0.97 V, vbz 0.14 V at 1.8 V (operating
*     point), Thevenin 1.22 kohm (vbh) and 2.03 kohm (vbl). Ratios of vdd,
*     so the levels follow the supply.
*   . Mben W=10 (2 fingers): 0.22 mA with about 10 mV across it.
*   . Rb = 3.9 um of res_high_po_0p35 (4.84 kohm at typical): its share of
*     the time constant, against its load on the tank: seen across the
*     tank it is about Rb / 0.84^2 = 6.9 kohm, which takes about 4 % off
*     the coil's 308 ohm parallel loss resistance.
*   . Cc = MIM 18 x 18 um (0.66 pF): the common-mode charge is 2 Cc x the
*     step, so Cc is kept small; at 3 to 5 times the varactor's
*     capacitance most of its range still reaches the tank (KVCO 63 to
*     81 MHz/V against 65 to 86 MHz/V for the first cut's 0.98 pF, mean
*     over 0.4 to 1.4 V).
*   . Cd = MIM 10 x 10 um (0.21 pF) on vbl, vbh and vbz: filters the 4
*     and 8 GHz residue of the bank and gate currents; it adds to the time
*     constant, so it stays small.
*   The vtune-to-gate pick-up (AC analysis of this block with the coil
*   and divider at its operating point, band 7, vtune 0.9 V, 20 points a
*   decade; in oscillation the cycle's mean capacitance differs): a share
*   of a fast vtune step reaches the gates and leaves the oxide, and decays
*   with the pole's time constant:
*     group a (vbl): share 8 %, pole 25 MHz (6.3 ns) at typical; 6 %,
*                    20 MHz (8.0 ns) at slow; 12 %, 32 MHz (5.0 ns) at fast
*     group b (vbh): share 15 %, pole 32 MHz (5.0 ns) at typical; 13 %,
*                    25 MHz (6.3 ns) at slow; 17 %, 40 MHz (4.0 ns) at fast
*   so the vtune-to-oxide transfer is 1 - share x s tau / (1 + s tau): a
*   pole-zero pair 5 to 25 times above the loop's 1.5 to 4 MHz (the
*   first cut's: 8 % at about 1.4 MHz). Operating point: vbh 1.472,
*   vbl 0.969, vbz 0.138 V at typical (1.400 / 0.922 / 0.132 V slow,
*   1.545 / 1.015 / 0.143 V fast).
* - Bank: bit k is 2 x (2^k MIM units of W=L=5.12 um) and a switch of
*   W=6*2^k, L=0.15 (2^k fingers). Off-state bias path of bit k: Rpu =
*   80/2^k um of res_high_po_0p35 (81.5, 40.8, 20.4, 10.2 kohm at
*   typical) in series with an NMOS of W = 2^k um, L=0.15, from vbl: the
*   same time constant, Rpu x (MIM + junction), about 5 ns for every bit
*   (estimate), after a band change. The resistor keeps the path nearly
*   linear: the off node's AC current
*   (about 0.6 V / Rpu) stays several times below what the NMOS (gate at
*   vdd, source near 1 V) carries, so the node's mean stays near vbl. A
*   W=0.42 NMOS with 21 kohm rectified the swing and pulled the node's
*   mean up by 0.1 V and rising (scratch single-point transients); the
*   first cut's PMOS pull-ups to vdd held the off nodes at 1.8 V, so they
*   swung to 2.3 V (docs/failures/vco-varactor-bias-settling.md). The
*   inverter (nfet
*   W=0.42, pfet W=0.84) drives the two small gates of its bit.
*   On-state bias: Mpd (W=0.42) hold ca_k, cb_k at vbz, 0.14 V at the
*   string's foot (Ru3, 1.2 um of res_high_po_1p41, 0.56 kohm), not at vss:
*   the on switch's nodes swing about +-0.07 V with the tank (its Ron
*   against the MIM), and from vss their dip put vdd + 0.07 V between the
*   gate and the drain (1.96 V at fast); from vbz the bank's worst is
*   1.90 V at fast (vdev_bank_v), at a cost of 0.14 V of the switch's gate
*   drive. Cg_k (MIM 10 x 10 um, 0.21 pF) on each switch gate shunts the
*   ripple that the switch's own capacitance puts on band_k through its
*   driver (1 kohm on the bench). With these: band step 39 MHz at code 0
*   to 29 MHz at code 15 (band
*   minima), f_lo_ghz 3.692 and f_hi_ghz 4.292 at typical, every adjacent
*   pair overlapping (overlap_min_pct 48.5).
* - Varactors: per side 2 groups x 6 x (W=5, L=0.5). Bias levels vbl and
*   vbh, 0.97 and 1.47 V at typical: KVCO 81 MHz/V (band 0) to 63 MHz/V
*   (band 15), mean over 0.4 to 1.4 V, monotonic in every band
*   at all three corners; local slope (0.25 V segments) within 1.57:1 in
*   the part of each band inside 3.904 to 4.096 GHz at typical, 2.53:1 at
*   slow (the top flattens), 1.99:1 at fast (kratio_max, meas/osc.py). The
*   varactor count (6 + 6) was chosen for about 50 % overlap at typical:
*   8 + 8 gave 110 MHz per band at code 0, more overlap than needed and a
*   higher KVCO. One group with gates on the tank nodes folded back at the
*   top (docs/failures/vco-varactor-top-fold.md).
* - XCfix W=L=19.66 um: places the 16 bands at 3.692 to 4.292 GHz at
*   typical, which leaves room for the corners (slow: 3.512 to
*   4.114 GHz, overlap 41.3 %; fast: 3.884 to 4.485 GHz, overlap 51.4 %):
*   20 MHz from 3.904 GHz at fast and 18 MHz from 4.096 GHz at slow
*   (19.5 um, with this bias, gave 5 and 41 MHz).
*
.subckt vco tp tn vtune band0 band1 band2 band3 en iref vdd vss
* bias: diode at iref (with its enable switch), tail mirrored from it
XMdio iref iref nds vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMden nds en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail tail iref nts vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=35 m=35
XMten nts en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=35 m=35
* cross-coupled pairs
XMn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32 ad=46.4 as=46.4 pd=320.6 ps=320.6
* varactors in two groups, each AC-coupled from the tank (MIM) with its gate biased through Rb;
* group a biased from vbl, group b from vbh; source/drain/bulk (n-well) on vtune
XCca1 tp ga1 sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRba1 vbl ga1 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMva1 vtune ga1 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCcb1 tp gb1 sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRbb1 vbh gb1 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMvb1 vtune gb1 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCca2 tn ga2 sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRba2 vbl ga2 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMva2 vtune ga2 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCcb2 tn gb2 sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRbb2 vbh gb2 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMvb2 vtune gb2 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
* varactor and bank bias: res_high_po string vdd-vbh-vbl-vbz-vbd (0.22 mA),
* enabled by en, each level decoupled by 0.21 pF; vbl also holds the bank's
* off nodes, vbz its on nodes
XRu0 vdd vbh vss sky130_fd_pr__res_high_po_1p41 L=5.3
XRu1 vbh vbl vss sky130_fd_pr__res_high_po_1p41 L=8.8
XRu2 vbl vbz vss sky130_fd_pr__res_high_po_1p41 L=15.3
XRu3 vbz vbd vss sky130_fd_pr__res_high_po_1p41 L=1.2
XMben vbd en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCvbh vbh vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCvbl vbl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCvbz vbz vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* switched MIM bank, bit k: tp - C - ca_k - switch - cb_k - C - tn; gate
* decoupled (Cg_k); on: Mpd holds ca_k, cb_k at vbz; off: the inverter's
* bandb_k turns on Mpu, which holds them at vbl through Rpu (80/2^k um)
XCa0 tp ca0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12
XCb0 tn cb0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12
XCg0 band0 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw0 ca0 band0 cb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpda0 ca0 band0 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb0 cb0 band0 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua0 ca0 npua0 vss sky130_fd_pr__res_high_po_0p35 L=80
XMpua0 npua0 bandb0 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpub0 cb0 npub0 vss sky130_fd_pr__res_high_po_0p35 L=80
XMpub0 npub0 bandb0 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa1 tp ca1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=2 m=2
XCb1 tn cb1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=2 m=2
XCg1 band1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw1 ca1 band1 cb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpda1 ca1 band1 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb1 cb1 band1 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua1 ca1 npua1 vss sky130_fd_pr__res_high_po_0p35 L=40
XMpua1 npua1 bandb1 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRpub1 cb1 npub1 vss sky130_fd_pr__res_high_po_0p35 L=40
XMpub1 npub1 bandb1 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2 tp ca2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=4 m=4
XCb2 tn cb2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=4 m=4
XCg2 band2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw2 ca2 band2 cb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMpda2 ca2 band2 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb2 cb2 band2 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua2 ca2 npua2 vss sky130_fd_pr__res_high_po_0p35 L=20
XMpua2 npua2 bandb2 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpub2 cb2 npub2 vss sky130_fd_pr__res_high_po_0p35 L=20
XMpub2 npub2 bandb2 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3 tp ca3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=8 m=8
XCb3 tn cb3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=8 m=8
XCg3 band3 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw3 ca3 band3 cb3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpda3 ca3 band3 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb3 cb3 band3 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua3 ca3 npua3 vss sky130_fd_pr__res_high_po_0p35 L=10
XMpua3 npua3 bandb3 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRpub3 cb3 npub3 vss sky130_fd_pr__res_high_po_0p35 L=10
XMpub3 npub3 bandb3 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMinp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCfix tp tn sky130_fd_pr__cap_mim_m3_1 W=19.66 L=19.66
* estimated wire load of the tank nets inside the block: 100 um each of
* routing across the bank and varactors (about 0.1 fF/um)
c_wire_tp tp vss 10f
c_wire_tn tn vss 10f
.ends vco
