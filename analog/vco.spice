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
*   Each bit is tp - MIM - ca_k - NMOS switch (gate band_k) - cb_k - MIM - tn;
*   with band_k high two small NMOS hold ca_k, cb_k at vss, with band_k low
*   two small PMOS hold them at vdd so the switch is off with Vgs = -vdd.
*   band0 is the LSB. Code 0 = all switched capacitors off = highest
*   frequency; code 15 = lowest.
* - Fine tuning: pfet_01v8 MOS varactors, source/drain/bulk (n-well) on
*   vtune, gates AC-coupled from the tank through MIM capacitors and biased
*   through res_high_po resistors, in two equal groups biased at two levels
*   (vbl, vbh) from an res_high_po string. The two shifted C-V curves add to
*   a wider, monotonic curve. The frequency RISES with vtune (KVCO > 0).
* - XCfix: fixed MIM across the tank that sets the centre frequency.
*
* Sizes and the figures they were chosen for (benches/osc.sp unless said
* otherwise; typical corner, with the coil and the div2_cml load)
* - Mtail 35 x (W=20, L=0.5) from one such diode unit: 3.40 mA measured
*   oscillator supply current (i_vco_ma, band 8, vtune 0.9 V, with the
*   varactor bias string). Wide units and the wide PMOS pair below keep
*   the tail in saturation: the tail node sat at 0.25 to 0.28 V with W=10
*   units and a W=80 PMOS pair, and sits at 0.35 to 0.41 V as built
*   (single-point transients of this block, coil and divider).
* - Mden, Mten W=20, L=0.15 per unit: matched enable switches, so the
*   mirror ratio is kept; en low gives 0.24 nA from the supply (operating
*   point, iref fed through 10.5 kohm from vdd).
* - Mn1, Mn2 nfet_01v8_lvt W=60 (12 fingers), L=0.15, and Mp1, Mp2 pfet_01v8
*   W=160 (32 fingers), L=0.15: start-up from a 2 mV imbalance in every one
*   of the 80 sweep points at typical, slow and fast; PMOS twice as wide as
*   first tried (W=80) lifts the tank's mean level from 0.89-0.92 V to 1.02 to
*   1.05 V (vcm_min_v, vcm_max_v), which keeps the tail out of triode.
*   Smallest single-ended peak amplitude at tp: 0.563 V (vamp_min_v), for
*   the divider's clock input (0.4 V or more wanted).
* - Bank: bit k is 2 x (2^k MIM units of W=L=5.12 um) and a switch of
*   W=6*2^k, L=0.15 (2^k fingers): band step 42 MHz at code 0 to 30 MHz at
*   code 15 (band minima), f_hi_ghz = 4.311 and f_lo_ghz = 3.695, every
*   adjacent pair overlapping (overlap_min_pct = 50.0). Units of 5.00 um
*   gave 3.715 to 4.310 GHz and 52.2%; 5.12 um widens the span by 20 MHz
*   for the fast corner's low end (3.902 GHz with 5.00 um, 3.882 GHz now).
* - Varactors: per side 2 groups x 6 x (W=5, L=0.5); coupling MIM W=L=22
*   (about 1 pF, several times the varactor capacitance, so most of the
*   varactor's range reaches the tank); Rb = 22 um of res_high_po_0p35.
*   Bias string lengths 36/48/88 um: the gate mean levels measured in
*   oscillation were 1.02 V (group a) and 1.51 V (group b) (single-point
*   transient), which gave KVCO 86 MHz/V (band 0) to 65 MHz/V (band 15)
*   mean over 0.4 to 1.4 V, and a monotonic curve in every band at all
*   three corners; local slope (0.25 V segments) within 1.73:1 over the
*   range in every band at typical, 2.76:1 at slow (top flattens), 2.52:1
*   at fast (bottom flattens). One group with gates on the tank nodes
*   folded back at the top (docs/failures/vco-varactor-top-fold.md).
*   The varactor count (6 + 6) was
*   chosen for about 50% overlap at typical: 8 + 8 gave 110 MHz per band
*   at code 0, more overlap than needed and a higher KVCO.
* - XCfix W=L=19.5 um (about 0.78 pF): places the 16 bands at 3.695 to
*   4.311 GHz at typical, which leaves room for the corners (fast: 3.882 to
*   4.494 GHz, overlap 50.2%; slow: 3.520 to 4.136 GHz, overlap 42.0%).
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
XCca1 tp ga1 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRba1 vbl ga1 vss sky130_fd_pr__res_high_po_0p35 L=22
XMva1 vtune ga1 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCcb1 tp gb1 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRbb1 vbh gb1 vss sky130_fd_pr__res_high_po_0p35 L=22
XMvb1 vtune gb1 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCca2 tn ga2 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRba2 vbl ga2 vss sky130_fd_pr__res_high_po_0p35 L=22
XMva2 vtune ga2 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XCcb2 tn gb2 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRbb2 vbh gb2 vss sky130_fd_pr__res_high_po_0p35 L=22
XMvb2 vtune gb2 vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
* varactor gate bias: res_high_po string vdd-vbh-vbl-vbd, enabled by en
XRu0 vdd vbh vss sky130_fd_pr__res_high_po_0p35 L=36
XRu1 vbh vbl vss sky130_fd_pr__res_high_po_0p35 L=48
XRu2 vbl vbd vss sky130_fd_pr__res_high_po_0p35 L=88
XMben vbd en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCvbh vbh vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCvbl vbl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* switched MIM bank, bit k: tp - C - a_k - switch - b_k - C - tn
XCa0 tp ca0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12
XCb0 tn cb0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12
XMsw0 ca0 band0 cb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpda0 ca0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb0 cb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpua0 ca0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpub0 cb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa1 tp ca1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=2 m=2
XCb1 tn cb1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=2 m=2
XMsw1 ca1 band1 cb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpda1 ca1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb1 cb1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpua1 ca1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpub1 cb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2 tp ca2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=4 m=4
XCb2 tn cb2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=4 m=4
XMsw2 ca2 band2 cb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMpda2 ca2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb2 cb2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpua2 ca2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpub2 cb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3 tp ca3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=8 m=8
XCb3 tn cb3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=5.12 mult=8 m=8
XMsw3 ca3 band3 cb3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpda3 ca3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb3 cb3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpua3 ca3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpub3 cb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCfix tp tn sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5
* estimated wire load of the tank nets inside the block: 100 um each of
* routing across the bank and varactors (about 0.1 fF/um)
c_wire_tp tp vss 10f
c_wire_tn tn vss 10f
.ends vco
