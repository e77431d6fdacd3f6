* vco: complementary cross-coupled LC oscillator core for the 4.0 GHz tank.
* The coil (cell coil) is outside this block, between tp and tn.
*
* Topology
* - Core: nfet_01v8_lvt cross-coupled pair (Mn1, Mn2) on an NMOS tail, and a
*   pfet_01v8 cross-coupled pair (Mp1, Mp2) from vdd; tank nodes tp, tn.
* - Bias: iref (100 uA sourced in by the bias block) into the diode Mdio;
*   the tail Mtail is 36 of its units (3.6 mA nominal). en gates both: Mden
*   in the diode's source and Mten in the tail's source. With en low no
*   current flows (the bias leg's current has nowhere to go), and the
*   varactor bias string is cut by Mben.
* - Coarse tuning: 4-bit binary switched MIM bank (bit k = 2^k units).
*   Each bit is tp - MIM - ca_k - NMOS switch (gate band_k) - cb_k - MIM - tn.
*   With band_k high two small NMOS (Mpd) hold ca_k, cb_k at vbz (about
*   0.13 V, the foot of the bias string). With band_k low an inverter's
*   output bandb_k turns on two NMOS (Mpu) that hold ca_k, cb_k at vbl
*   (about 0.97 V) through res_high_po resistors (Rpu), so the switch is off
*   with its gate at 0 V and its source and drain 0.4 V or more above it.
*   band0 is the LSB. Code 0 = all switched capacitors off = highest
*   frequency; code 15 = lowest.
* - Fine tuning: pfet_01v8 MOS varactors in two groups a side, gates
*   AC-coupled from the tank through MIM capacitors (Cc) and biased through
*   res_high_po resistors (Rb) from two levels of a res_high_po string
*   (group a from vba, 0.54 V; group b from vbh, 1.42 V); group a's gates
*   also carry a small MIM to vss (Cs). Each varactor's n-well (bulk) is on
*   vtune; its source and drain are one node of its own (sda1, sdb1, sda2,
*   sdb2), tied to vtune by a res_high_po resistor (Rs). At DC (and at the
*   loop's frequencies) that node follows vtune, so the source-drain
*   junctions to the well carry no bias and no DC current (what is left on
*   vtune: the gate oxide, and the n-wells' reverse-biased junction to the
*   substrate, which the kit's pfet model leaves out); at the tank's
*   frequency Rs is many times the node's own reactance, so the holes an
*   inversion layer needs can come only from the node's small capacitance:
*   when the swing takes a gate below the well, the group's capacitance
*   does not rise again as it did with source and drain on vtune
*   (docs/failures/vco-kvco-flatness.md). The two groups' curves, 0.88 V
*   apart, add to a nearly even slope from 0.4 to 1.4 V. The frequency
*   RISES with vtune (KVCO > 0).
* - XCfix: fixed MIM across the tank that sets the centre frequency.
*
* Device voltages: 1.95 V for the 1.8 V devices, which SkyWater's SKY130
* documentation gives as the range in which the SPICE models are valid
* (not a reliability limit), held here for |Vgs|, |Vgd|, |Vgb|, |Vds| and
* the junctions to bulk of every device, over the sweep (16 bands, vtune
* 0.4 to 1.4 V) and, for bands 0 and 15, over the pump's whole output
* range, vtune 0 V to vdd (benches/osc.sp's figures by group and term,
* vdev_G_T_v; typical / slow / fast, on the extracted layout, run (X)
* below):
*   bank (switches, pull devices, inverters): 1.81 / 1.72 / 1.91 V, every
*     term but ds at the supply plus the gates' ripple (ds 1.804 / 1.712 /
*     1.896 V).
*   core pairs: gb and db 1.76 / 1.62 / 1.90 V (the PMOS gate and drain
*     against the supply at the tank's low peak), gs and ds 1.50 / 1.38 /
*     1.67 V.
*   tail, diode, enable switches: 1.80 / 1.71 / 1.89 V (Mten's and Mden's
*     gates at the supply), ds 0.75 / 0.74 / 0.78 V.
*   bias string switch Mben: gb 1.80 / 1.71 / 1.89 V, gs 0.86 / 0.82 /
*     0.90 V, ds 0.03 / 0.05 / 0.01 V.
*   varactors over the sweep: gb 1.42 / 1.38 / 1.52 V, gs 1.32 / 1.24 /
*     1.41 V; over vtune 0 V to vdd (vdev_var_wide_v): gb 1.83 / 1.73 /
*     1.94 V, gs 1.73 / 1.64 / 1.82 V, source-drain node to well 0.38 /
*     0.33 / 0.43 V; every group over vtune 0 V to vdd (vdev_wide_max_v)
*     1.83 / 1.73 / 1.94 V, the varactors'. On the schematic (run (O),
*     no wiring, band 0 at 4.91 GHz at fast against 4.45 GHz drawn, with
*     the larger amplitude of that higher frequency) the varactors reach
*     1.85 / 1.75 / 1.98 V over vtune 0 V to vdd and the core pairs 1.79 /
*     1.66 / 1.92 V: fast's 1.98 V is over 1.95 V on the schematic alone.
*   How the varactors stay inside it at the ends of vtune (arithmetic on
*   scratch sweeps of the bench's circuit, docs/failures/
*   vco-varactor-oxide-range.md, an earlier netlist): a group's gate swings
*   about its level v_b by a x A (A the tank's single-ended amplitude, 0.78
*   to 0.80 V at fast in band 0 then; a the coupling ratio Cc / (Cc + Cvar
*   + Cs) in the state the varactor is in), so over vtune 0 to vdd its
*   gate-to-well voltage reaches v_b + a_acc A at vtune = 0 (accumulation,
*   the varactor at its largest) and vdd - v_b + a_dep A at vtune = vdd
*   (depleted, at its smallest). With 6 and 8 units on 17.1 and 19.8 um
*   MIMs (a_acc 0.81 for group b, a_dep 0.95 for group a) that was 1.48 +
*   0.62 = 2.10 V and 1.89 - 0.55 + 0.74 = 2.08 V at fast. Moving the
*   levels inwards instead (to both within 1.90 V they must lie within
*   0.73 to 1.28 V at fast, 0.55 V apart) left one end of the range
*   without slope at slow or fast (ratios 1.4 to 2.1); a clamp on vtune
*   would have to hold vtune above about 0.2 V against the pump and leak
*   well under 0.3 uA at 0.4 V, more than three decades in 0.2 V, steeper
*   than a MOS device's subthreshold slope. So each group's coupling is
*   lowered in the state where it is stressed, with more units for the
*   same range: group b a_acc about 0.55, group a a_dep about 0.70. The
*   groups' later growth by 1.2 (varactor W, Cc and Cs areas alike) keeps
*   those ratios.
*
* Figures below, the runs that made them (each at the three corners with
* the oscillator fed by the bias block: 101.5 / 86.7 / 123.1 uA into iref
* at typical / slow / fast, with the coil, the div2_cml load and vtune
* driven through the loop filter; typical unless said):
*   (E) the range bench on the extracted layout, `signoff sim
*       signoff/vco.toml osc --corner typical|slow|fast` (16 bands at vtune
*       0.4 and 1.4 V; each corner at -40 and 85 C and 1.71 and 1.89 V);
*   (S) the same with --schematic;
*   (O) benches/osc.sp on this schematic, `signoff sim signoff/slorq.toml
*       osc --corner typical|slow|fast --schematic` (7 vtune points a band, the
*       settling and vtune-current runs; the corner's own supply and
*       temperature);
*   (X) the same bench on the extracted layout, as signoff/slorq.toml
*       now simulates it (`signoff sim signoff/slorq.toml osc --corner
*       X`; its first figures came from a development run of (O)'s deck
*       with the extracted cells, and the bench's own runs repeat them).
* - Range, extracted (E), at -40 / 85 C and 1.71 / 1.89 V: f_lo 3.613 to
*   3.623 GHz at typical, 3.462 to 3.467 at slow, 3.760 to 3.776 at fast;
*   f_hi 4.337 to 4.356, 4.221 to 4.236, 4.449 to 4.473 GHz;
*   osc.range_margin_pct 5.88 to 6.34 % (the high end), 3.04 to 3.41 %
*   (the high end), 3.27 to 3.69 % (the low end); overlap_min_pct 42.0 to
*   45.6, 35.8 to 38.8, 47.0 to 50.3 %. On the schematic (S): f_lo 3.825
*   to 3.837, 3.651 to 3.659, 3.997 to 4.016 GHz, f_hi 4.765 to 4.794,
*   4.617 to 4.640, 4.910 to 4.948 GHz, margin 1.71 to 2.02, 6.28 to 6.49,
*   -2.88 to -2.38 % (fast's low end not covered): the drawn wiring (302 fF
*   on tp and on tn besides their devices, 62.4 fF of it from tp to tn)
*   lowers the bands by 5 to 6 % at the low end and 9 to 10 % at the
*   high end, and the sizes are set on the extraction
*   (docs/failures/vco-range-margin.md).
* - Mtail 36 x (W=20, L=0.5) from one such diode unit (33 until the
*   extracted bottom band's amplitude at slow, 85 C, 1.71 V read 0.395
*   V). Wide units and the wide PMOS pair below keep the tail in
*   saturation: the tail node sat at 0.25 to 0.28 V with W=10 units and a
*   W=80 PMOS pair, and sat at 0.35 to 0.41 V with 35 units (single-point
*   transients of this block, coil and divider, an earlier netlist).
*   Oscillator supply current (i_vco_ma, band 8, vtune 0.9 V) 3.71 / 3.16
*   / 4.42 mA at typical / slow / fast (X; 3.67 / 3.12 / 4.38 on the
*   schematic, O), of which about 0.22 mA is the bias string below.
* - Mden, Mten W=20, L=0.15 per unit: matched enable switches, so the
*   mirror ratio is kept; en low gives 0.24 nA from the supply (operating
*   point, iref fed through 10.5 kohm from vdd, first cut of this block).
* - Mn1, Mn2 nfet_01v8_lvt W=60 (12 fingers), L=0.15, and Mp1, Mp2 pfet_01v8
*   W=160 (32 fingers), L=0.15: start-up in every sweep point at every
*   corner and combination (E, X; the latest, band 15 at 0.4 V at slow, -40
*   C, 1.71 V, 14.5 ns after the run's start, E); PMOS twice as wide as
*   first tried (W=80) lifts the tank's mean level to 1.00 to 1.04 V
*   (vcm_min_v, vcm_max_v, X; 0.95 to 0.99 V slow, 1.03 to 1.08 V fast),
*   which keeps the tail out of triode.
*   Drain and source areas and perimeters by the kit's shared-diffusion
*   rule (its Magic generator draws 0.29 um of diffusion beyond the end
*   gates and 0.29 um between two gates, sky130A.tcl diff_extension and 2
*   x gate_to_diffcont; the kit's xschem symbols write the same):
*   ad = int((nf+1)/2) W/nf 0.29, as = int((nf+2)/2) W/nf 0.29, pd = 2
*   int((nf+1)/2) (W/nf + 0.29), ps = 2 int((nf+2)/2) (W/nf + 0.29), the
*   drains (on the tank) on the fewer strips; every other multi-finger
*   device here (Msw0 to Msw3, Mben) follows the same rule, and the rest
*   have one finger. Written with single-finger areas (0.29 W each) the
*   pairs put about twice the junction on the tank: the rule raised the
*   frequency by 17 to 31 MHz (scratch sweeps at slow and fast,
*   docs/failures/vco-core-diffusion-areas.md). Smallest single-ended
*   peak amplitude at tp over the sweep, every band (vamp_min_v), on the
*   extracted layout: 0.565 V at typical, 0.427 V at slow, 0.712 V at fast,
*   each in band 15 at vtune 0.4 V (X); over the 12 combinations (E) 0.426
*   V at least (slow, 85 C, 1.71 V; 0.501 typical, 0.563 fast, both at 85
*   C, 1.71 V); over vtune 0 V to vdd in bands 0 and 15 (vamp_wide_min_v,
*   X) 0.558 / 0.414 / 0.709 V, band 15 at 0 V. For the divider's clock
*   input, verified at 0.4 V: slow's bottom band is 3 to 7 % above it.
*   A development deck of the divider chain alone (benches/div.sp's
*   divider and loads, ss, 85 C, 1.71 V, a differential sine at 3.4 to
*   4.4 GHz) divides at 0.426 V at every frequency and down to 0.04 V at
*   3.4 GHz (0.005 to 0.03 V above it), ten times below the oscillator's
*   least amplitude (DATASHEET.md, the oscillator section).
* - Varactor bias, sized for a settling time constant of a few ns at every
*   corner. The gates' mean level has no DC path but Rb: the tank's
*   common-mode steps (start-up, band changes, amplitude changes) reach
*   the gates through Cc, and a vtune step reaches them through the
*   varactors, and both decay only through Rb and the string. The gate
*   common mode of a group sees Rb/2 into its bias node, that node's
*   Thevenin resistance Rth and about 2 Cc + 2 Cvar + 2 Cs + Cd, so its
*   time constant is about (Rb/2 + Rth)(2 Cc + 2 Cvar + 2 Cs + Cd): about
*   7.4 ns for group a and 5.7 ns for group b at typical (estimate from
*   the values below, the MIMs at 2 fF/um2 on W + 0.15 by L + 0.15, Cvar
*   at most 8.4 fF/um2 of gate). The first cut (Rb 22.9 kohm, string
*   Thevenin 44 and 29 kohm, Cc 0.98 pF) gave 90 to 125 ns: 8 MHz of drift
*   after start-up and a vtune pole-zero pair near 1.4 MHz.
*   . String vdd - Ru0 - vbh - Ru1 - vbl - Mben - vbls - Ru2 - vba - Ru3 -
*     vbz - Ru4 - vss, res_high_po_1p41 of 6.28 / 7.66 / 7.07 / 6.91 /
*     1.28 um (1.72 / 2.04 / 1.90 / 1.87 / 0.58 kohm at typical, about
*     0.29 + 0.229 L kohm), 0.22 mA: vbh 1.422, vbl 0.974, vba
*     0.536, vbz 0.126 V at typical (1.353 / 0.929 / 0.505 / 0.117 V slow,
*     1.491 / 1.019 / 0.567 / 0.134 V fast; operating point of this block,
*     100 uA into iref, an earlier netlist with this string). Thevenin
*     about 1.36 kohm (vbh), 2.0 kohm (vbl) and 1.7 kohm (vba). Ratios of
*     vdd, so the levels follow the supply.
*   . Mben W=200 (40 fingers), L=0.15, between vbl and vba rather than at
*     the foot: its source sits near 0.95 V, so it needs the width for a
*     small drop (26 mV at typical, 45 mV slow, 15 mV fast, X's vdev_ben_ds
*     at the corner's own supply and temperature). With en low the
*     string's upper part (vbh, vbl: group b's gates and the bank's
*     off-node source) rests at vdd and its lower part (vba, vbz: group a's
*     gates, the bank's on nodes) at vss. Start-up (en rising, band 7)
*     settles to 0.1 % in 10.5 / 11.2 / 9.7 ns at typical / slow / fast
*     and to 0.01 % in 124 / 112 / 112 ns (X; 10.4 / 11.1 / 8.4 and 135 /
*     121 / 114 ns on the schematic, O), the 0.01 % set by the bias block's
*     recovery.
*   . Rb = 3.9 um of res_high_po_0p35 (4.84 kohm at typical, operating
*     point): its share of the time constant, against its load on the
*     tank: seen across the tank it is about Rb / a^2, 10 to 26 kohm
*     with the coupling ratios above (a 0.43 to 0.70), about 2 % off the
*     coil's 308 ohm parallel loss resistance (estimate).
*   . Cc = MIM 13.1 x 13.1 um (group a, 0.35 pF) and 13.1 x 14.3 um
*     (group b, 0.38 pF; 13.1 um is what the drawn MIM column holds), Cs =
*     MIM 4.18 x 4.18 um (0.04 pF) from each group a gate to vss: Cc sets
*     the coupling ratio, held near 0.55 for group b in accumulation and
*     0.70 for group a depleted (the arithmetic above); the group's range
*     at the tank, Cc Cacc / (Cc + Cacc) - Cc Cdep / (Cc + Cdep), then
*     takes more units than before. The common-mode charge is 2 Cc x the
*     step, so a smaller Cc also shortens the time constant above. Cc, Cs
*     and the varactors are each 1.2 times the area of the 11.98 / 12.51 /
*     3.82 um and W=2.5 groups before them, for the wider bank's band
*     overlap (docs/failures/vco-range-margin.md).
*   . Cd = MIM 10 x 10 um (0.21 pF) on vbh, vbl, vba and vbz: filters the
*     4 and 8 GHz residue of the bank and gate currents; it adds to the
*     time constant, so it stays small.
* - Varactors: per side group a 16 and group b 11 units of pfet_01v8 W=3,
*   L=1 (one unit's worth of range moved from group b to group a against a
*   first sizing of 15 and 13, which left a bump in the slope at 0.9 to
*   1.15 V at slow; scratch sweeps). The source-drain node's capacitance
*   was 3.3 to 3.5 fF a unit of W=2.5 (small-signal at rest, vtune 0.9 V,
*   AC analysis of 6- and 8-unit groups alone, an earlier netlist): about
*   65 fF for a group a side and 44 fF for group b at W=3 (scaled).
*   . Rs = 20 um of res_high_po_0p35 (20.9 kohm at typical, 23.7 slow, 17.9
*     fast, operating point) on each node: about 34 times that node's
*     reactance at 4 GHz (0.61 kohm for 65 fF) and its time constant with
*     it about 1.4 ns (117 MHz), so the node follows vtune within a small
*     fraction at the loop's 1.5 to 4 MHz (arithmetic).
*   . DC current into vtune (benches/osc.sp, the mean over 40 whole cycles
*     after 20 ns, bands 0 and 15, en high): at most 0.49 / 0.30 / 0.74 uA
*     at typical / slow / fast with the source at 0.2 to 1.6 V
*     (i_vtune_max_ua, X; 0.32 / 0.18 / 0.52 uA on the schematic, O), the
*     same over 0 V to vdd (i_vtune_wide_max_ua). The groups of W=2.5 read
*     0.26 / 0.17 / 0.45 uA there; a scratch run of the bench's circuit at
*     fast with those (band 0, source at 0.4 V, 62 ns) read -0.44 uA over
*     the 40 cycles after 20 ns and -0.062 uA after 50 ns: most of it is
*     what is left of the start-up's charging at 20 ns. En low (operating
*     points at 0.2, 0.9, 1.6 V): at most 3e-9 uA (i_vtune_off_max_ua, X),
*     no junction on vtune forward biased.
*   . Tuning (X, the extracted layout): KVCO 98 MHz/V (band 0) to 63 MHz/V
*     (band 15), mean over 0.4 to 1.4 V at typical (96 to 59 slow, 96 to
*     63 fast; 129 to 75, 125 to 70 and 130 to 77 on the schematic, O),
*     monotonic in every band at all three corners; local slope (0.25 V
*     segments) within 1.23:1 at typical, 1.17:1 at slow and 1.16:1 at
*     fast in the part of each band inside 3.904 to 4.096 GHz (kratio_max,
*     meas/osc.py). At 4.0 GHz (vt4g_bNN_v, kvco4g_bNN_mhz_v): typical
*     band 6 at 0.898 V, 71.3 MHz/V; slow band 3 at 0.670 V, 85.4, band 4
*     at 1.254 V, 79.6; fast band 9 at 0.823 V, 70.5, band 10 at 1.364 V,
*     72.4.
* - Bank: bit k is 2 x (2^k MIM units of W=5.12 um and L=7.2, 6.99, 6.78,
*   6.66 um for bits 0 to 3) and a switch of W=15.6*2^k, L=0.15 (2 x 2^k
*   fingers of 7.8 um): units 1.30 times the 5.12 x 5.12 um that came
*   before, for a wider Cmax / Cmin, and switches 1.30 times as wide for the
*   same on-resistance against the MIM (the bank's loss in the tank). The
*   smaller bits' longer units make up for their pull devices and lines,
*   which load a small bit's bottom plates more in proportion: with equal
*   units the extracted bit weights were 1 : 2.06 : 4.25 : 8.65, now 1 :
*   1.99 : 3.97 : 7.90 (least-squares fit of 1 / f^2 over the 16 codes, E
*   at slow). Off-state bias path of bit k: Rpu = 40/2^k um of
*   res_high_po_0p35 in series with an NMOS of W = 2 x 2^k um, L=0.15,
*   from vbl, so the time constant Rpu x (MIM + junction) is about 6.5 ns
*   for every bit (estimate) after a band change (band 7 to 8 settles to
*   0.01 % in 47.7 / 53.3 / 40.6 ns, 7 to 3 in 47.6 / 50.6 / 41.4 ns, X).
*   The resistor keeps the path nearly linear: the off node's AC current
*   (about 0.6 V / Rpu) stays several times below what the NMOS (gate at
*   vdd, source near 1 V) carries, so the node's mean stays near vbl. A
*   W=0.42 NMOS with 21 kohm rectified the swing and pulled the node's
*   mean up by 0.1 V and rising (scratch single-point transients); the
*   first cut's PMOS pull-ups to vdd held the off nodes at 1.8 V, so they
*   swung to 2.3 V (docs/failures/vco-varactor-bias-settling.md). The
*   inverter (nfet W=0.42, pfet W=0.84) drives the two small gates of its
*   bit. On-state bias: Mpd (W=0.42) hold ca_k, cb_k at vbz, 0.13 V at
*   the string's foot, not at vss: the on switch's nodes swing with the
*   tank (its Ron against the MIM), and from vss their dip put vdd + 0.07
*   V between the gate and the drain (1.96 V at fast, first switch size);
*   from vbz the bank's worst is 1.91 V at fast (vdev_bank_v, X), at a
*   cost of 0.13 V of the switch's gate drive. Cg_k on each switch gate
*   (MIM 10 x 10, 10 x 10, 7 x 7 and 5 x 5 um for bits 0 to 3) shunts the
*   ripple that the switch's own capacitance puts on band_k through its
*   driver (1 kohm on the bench); bits 2 and 3 take smaller MIMs because
*   their switches' own gate capacitance (about 0.08 and 0.16 pF, estimate
*   at 8.4 fF/um2) adds to it. With these: band step 52 MHz at code 0 to
*   35 MHz at code 15 (band minima, typical, X), every adjacent pair
*   overlapping (overlap_min_pct 44.4 / 37.9 / 47.6 %, X; 35.8 % the least
*   over the 12 combinations, E).
* - XCfix W=L=15.7 um (0.50 pF; 19.41 um before the drawing): its top
*   plate's contact covers 30 % of the plate in the drawing (layout/vco.tcl:
*   less metal4 over its bottom plate for the extraction to count across
*   the tank). Set on the
*   extraction to share the margin between fast's low end and slow's high
*   end: 3.27 % and 3.04 % at the least (E, above); on its own it took
*   the place of about 0.27 pF of the old 0.77 pF that the drawn wiring
*   and the wider bank now fill.
*
.subckt vco tp tn vtune band0 band1 band2 band3 en iref vdd vss
* bias: diode at iref (with its enable switch), tail mirrored from it
XMdio iref iref nds vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMden nds en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail tail iref nts vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=36 m=36
XMten nts en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=36 m=36
* cross-coupled pairs
XMn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XMp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* varactors, two groups a side, each AC-coupled from the tank (Cc) with its gates biased through Rb:
* group a from vba, group b from vbh; n-well on vtune, source and drain on a node of their own
* (sd..) tied to vtune through Rs; group a's gates also carry Cs to vss
XCca1 tp ga1 sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1
XCsa1 ga1 vss sky130_fd_pr__cap_mim_m3_1 W=4.18 L=4.18
XRba1 vba ga1 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMva1 sda1 ga1 sda1 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16
XRsa1 sda1 vtune vss sky130_fd_pr__res_high_po_0p35 L=20
XCcb1 tp gb1 sky130_fd_pr__cap_mim_m3_1 W=13.1 L=14.3
XRbb1 vbh gb1 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMvb1 sdb1 gb1 sdb1 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=11 m=11
XRsb1 sdb1 vtune vss sky130_fd_pr__res_high_po_0p35 L=20
XCca2 tn ga2 sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1
XCsa2 ga2 vss sky130_fd_pr__cap_mim_m3_1 W=4.18 L=4.18
XRba2 vba ga2 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMva2 sda2 ga2 sda2 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16
XRsa2 sda2 vtune vss sky130_fd_pr__res_high_po_0p35 L=20
XCcb2 tn gb2 sky130_fd_pr__cap_mim_m3_1 W=13.1 L=14.3
XRbb2 vbh gb2 vss sky130_fd_pr__res_high_po_0p35 L=3.9
XMvb2 sdb2 gb2 sdb2 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=11 m=11
XRsb2 sdb2 vtune vss sky130_fd_pr__res_high_po_0p35 L=20
* varactor and bank bias: res_high_po string vdd-vbh-vbl-(Mben)-vbls-vba-vbz-vss
* (0.22 mA), cut by Mben (en) between vbl and vba, each level decoupled by
* 0.21 pF; vbl also holds the bank's off nodes, vbz its on nodes
XRu0 vdd vbh vss sky130_fd_pr__res_high_po_1p41 L=6.28
XRu1 vbh vbl vss sky130_fd_pr__res_high_po_1p41 L=7.66
XRu2 vbls vba vss sky130_fd_pr__res_high_po_1p41 L=7.07
XRu3 vba vbz vss sky130_fd_pr__res_high_po_1p41 L=6.91
XRu4 vbz vss vss sky130_fd_pr__res_high_po_1p41 L=1.28
XMben vbl en vbls vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XCvbh vbh vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCvbl vbl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCva vba vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCvbz vbz vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* switched MIM bank, bit k: tp - C - ca_k - switch - cb_k - C - tn; gate
* decoupled (Cg_k); on: Mpd holds ca_k, cb_k at vbz; off: the inverter's
* bandb_k turns on Mpu, which holds them at vbl through Rpu (40/2^k um)
XCa0 tp ca0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=7.2
XCb0 tn cb0 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=7.2
XCg0 band0 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw0 ca0 band0 cb0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=15.6 nf=2 ad=2.262 as=4.524 pd=16.18 ps=32.36
XMpda0 ca0 band0 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb0 cb0 band0 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua0 ca0 npua0 vss sky130_fd_pr__res_high_po_0p35 L=40
XMpua0 npua0 bandb0 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRpub0 cb0 npub0 vss sky130_fd_pr__res_high_po_0p35 L=40
XMpub0 npub0 bandb0 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa1 tp ca1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.99 mult=2 m=2
XCb1 tn cb1 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.99 mult=2 m=2
XCg1 band1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMsw1 ca1 band1 cb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=31.2 nf=4 ad=4.524 as=6.786 pd=32.36 ps=48.54
XMpda1 ca1 band1 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb1 cb1 band1 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua1 ca1 npua1 vss sky130_fd_pr__res_high_po_0p35 L=20
XMpua1 npua1 bandb1 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpub1 cb1 npub1 vss sky130_fd_pr__res_high_po_0p35 L=20
XMpub1 npub1 bandb1 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2 tp ca2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.78 mult=4 m=4
XCb2 tn cb2 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.78 mult=4 m=4
XCg2 band2 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMsw2 ca2 band2 cb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=62.4 nf=8 ad=9.048 as=11.31 pd=64.72 ps=80.9
XMpda2 ca2 band2 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb2 cb2 band2 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua2 ca2 npua2 vss sky130_fd_pr__res_high_po_0p35 L=10
XMpua2 npua2 bandb2 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRpub2 cb2 npub2 vss sky130_fd_pr__res_high_po_0p35 L=10
XMpub2 npub2 bandb2 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3 tp ca3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.66 mult=8 m=8
XCb3 tn cb3 sky130_fd_pr__cap_mim_m3_1 W=5.12 L=6.66 mult=8 m=8
XCg3 band3 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMsw3 ca3 band3 cb3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=124.8 nf=16 ad=18.096 as=20.358 pd=129.44 ps=145.62
XMpda3 ca3 band3 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdb3 cb3 band3 vbz vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRpua3 ca3 npua3 vss sky130_fd_pr__res_high_po_0p35 L=5
XMpua3 npua3 bandb3 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRpub3 cb3 npub3 vss sky130_fd_pr__res_high_po_0p35 L=5
XMpub3 npub3 bandb3 vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMinp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCfix tp tn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
.ends vco
