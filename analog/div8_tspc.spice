* div8_tspc: three TSPC divide-by-2 stages, the last divider of the
* feedback chain (1.0 GHz in from the feedback cml2cmos, 125 MHz out to the
* pfd's fb input).
*
* This file holds two subcircuits: the block, div8_tspc, and its stage,
* div8_tspc_stage, a sub-circuit of this block alone (defined after it, used
* by no other block, and not a cell of its own: the block is the cell that
* signoff lists and that the analog top instantiates).
*
* Topology
* - div8_tspc_stage: a true-single-phase-clock flip-flop whose input is its
*   own output q (divide by 2): a clocked-PMOS first stage (Mp1, Mp2, Mn1:
*   node x), a clocked-NMOS precharge stage (Mp3, Mn2, Mn3: node y) and a
*   clocked output stage (Mp4, Mn4, Mn5: q). q changes on the rising edge
*   of ck.
* - Reset: rstb low (rst_div of the top, active low) turns off Mn6 in the
*   output stage's pull-down and turns on the small pull-up Mpr, so every
*   stage's q is held high and the divider stands still; rstb high lets it
*   run.
* - Three stages in series (X1 clocked by ck, X2 by q1, X3 by q2) and an
*   output inverter (Mno, Mpo) from q3, which drives fb.
* - Reset release retimed to ck (docs/failures/loop-pvt-ff-hot.md): the
*   stages take their reset from rs, not from rstb. rs falls with rstb at
*   once (Mrin/Mrip give rst = not rstb, Mln pulls rl low; rs is rl through
*   Mbn/Mbp and Mon/Mop), whether ck runs or not; rl rises only while ck is
*   low and rst is low, through Mlp1 (gate ck) and Mlp2 (gate rst) in
*   series. The keeper holds rl: Mkp (gate rlb) high, Mkn1 (gate rlb) and
*   Mkn2 (gate ck) in series low, the NMOS side clocked so that it never
*   fights the pull-up while ck is low; with Mbn/Mbp it closes a latch that
*   resolves within the high phase a release that meets the rising edge of
*   ck. So X1 leaves its reset only during a low phase of ck. X2 and X3 are
*   not retimed: their clocks q1 and q2 are held high by the reset, so they
*   leave it with their clocks high and y floating through the hold; in the
*   analog top a release shortly before a rising edge of ck still gives a
*   short first period or extra rising edges on fb
*   (docs/failures/loop-divider-first-period.md). The logic counts nothing
*   in the first periods after the release. Why the latch: with rstb
*   released straight into the stages, a release late in a high phase of ck
*   turned X1's Mn6 on for part of that phase only; q1 stopped at a mid
*   level (1.21 to 1.33 V in the loop deck at ff, 85 C, 1.89 V), q2 at 0.93
*   to 1.03 V for a whole period, and X3, clocked at that level, toggled:
*   two rising edges on fb 0.53 ns apart before the first true one. A
*   development deck of this block alone at ff, 85 C, 1.89 V (the note's;
*   each stage's y preset to 0 V; schematic): before, 9 of 40 releases 1 ps
*   apart went wrong; with the latch at these sizes none of 90 (50 over one
*   period, 40 1 ps apart where the first edge moves by a clock period), nor
*   of 50 over a period at each of signoff's three corners and at ss, -40 C,
*   1.71 V: a whole first period (8.000 ns) every time in that deck. With it
*   the loop bench's deck at that combination locks (`make loop-pvt
*   COMBO=ff/85/1.89`, docs/pvt.md; the feedback's first edge 3.91 ns after
*   the release, its first period 7.998 ns).
* - Mcap: an NMOS whose gate is ck and whose drain, source and bulk are
*   vss, a load on the clock input for the feedback cml2cmos that drives
*   it (below).
*
* Sizes and the figures they give (benches/div.sp, `signoff sim
* signoff/slorq.toml div --corner typical|slow|fast`, and benches/quad.sp,
* `signoff sim signoff/slorq.toml quad --corner X --samples 0`; schematic,
* 2026-12-22, with the release latch at its present sizes)
* - Stage devices W = 2 (Mn1 W = 1), L = 0.15, Mpr W = 0.5: the first
*   cut's widths, kept: the divider divides a 0 to vdd pulse
*   clock (edges a quarter of the period, through 100 ohm, output loaded
*   with 30 fF of fb wire and 5 fF of pfd input) at every point of the
*   sweep from 1 to 6 GHz (div8_fmax_ghz = 6; slow 5, fast 8), five times
*   or more the 1.0 GHz it takes in the loop; supply current i_div8_ua =
*   62.4 uA (slow 60.9, fast 63.3) clocked at 1.0 GHz by the feedback
*   cml2cmos (Mcap's charge comes from that buffer, not from this supply).
* - Mcap W = 24, L = 1 (24 um2 of gate): the feedback cml2cmos's output fck
*   went past its supply at the start of each falling edge (its output
*   devices' gate a2 rises and couples through their gate-drain
*   capacitance into fck before Mno pulls it down: fck 1.890 to 1.959 V
*   while a2 rose from 0.005 to 0.69 V, a development deck at fast); with
*   only 15 fF of wire and the stages' clock gates on fck, the buffer's
*   drain-source figure was 1.959 V at fast (vds_buf_v of benches/div.sp),
*   over the 1.95 V rating. More load on fck lowers the kick. On a
*   development deck of the chain (benches/div.sp's nominal drive, fast;
*   the largest v(fck) over 6 to 16 ns): 1.959 V with no added load;
*   1.957 / 1.955 / 1.950 / 1.943 V with 10 / 20 / 40 / 80 fF of plain
*   capacitance; 1.943 / 1.936 / 1.929 / 1.924 V with this device at W =
*   10 / 16 / 24 / 32 um (L = 1). At ss, -40 C, 1.89 V (the slow corner's
*   models at the fast corner's supply and temperature, the same deck, 6
*   to 22 ns): 1.985 V with none, 1.948 / 1.938 / 1.931 V at W = 16 / 24 /
*   32. An NMOS gate is a large capacitance while ck is high, which is
*   when the kick comes, and a small one while ck is low. W = 24 keeps
*   0.02 V of margin at fast and 0.01 V at ss, -40 C, 1.89 V; it costs
*   the feedback buffer's supply about 0.3 mA (the same deck's source of
*   the buffers and the second divider, fast: 11.39 mA against 11.09 mA
*   without it; W = 16: 11.29 mA). With it, vds_buf_v = 1.839 V (typical),
*   1.749 V (slow), 1.931 V (fast) on benches/div.sp, 1.838, 1.748 and
*   1.931 V on benches/quad.sp (the latch's 2.42 um on ck included).
* - Device voltages of this block (the chain's div8_tspc; gs / gd / gb /
*   ds): benches/div.sp (6 to 22 ns) 1.919 / 2.049 / 1.982 / 2.010 V at
*   typical, 1.823 / 1.946 / 1.884 / 1.897 V at slow, 2.021 / 2.146 /
*   2.073 / 2.126 V at fast; benches/quad.sp (12 to 20 ns) 1.919 /
*   2.048 / 1.982 / 2.010 V, 1.822 / 1.946 / 1.884 / 1.897 V, 2.021 /
*   2.145 / 2.073 / 2.126 V. Those runs covered the stages, the output
*   inverter and Mcap only; the two benches now list the release latch's
*   twelve devices too (48 MOSFETs), and benches/quad.sp in the whole run
*   of 12a11ab (.ci/run on a clean clone) reads 1.919 / 2.048 / 1.982 /
*   2.010 V, 1.822 / 1.946 / 1.884 / 1.897 V, 2.020 / 2.145 / 2.073 /
*   2.126 V: the latch adds no worst term.
*   Against the 1.95 V rating that the benches state (SkyWater's SKY130
*   device documentation): met at slow, over at typical and fast (by up
*   to 0.2 V at fast). Before Mcap: 1.959 / 2.114 / 2.058 / 2.055 V
*   (typical), 1.861 / 2.005 / 1.952 / 1.949 V (slow), 2.054 / 2.217 /
*   2.156 / 2.152 V (fast). The dynamic nodes (x, y, n1, n2) and each q
*   go 0.1 to 0.24 V past the rails at the clock's edges; not fixed: the
*   static stages tried in its place stayed over the rating at fast or
*   did not divide at 3 GHz at slow
*   (docs/failures/div8-tspc-device-voltage.md).
* - Release latch (L = 0.15 unless said): Mrin 0.5 / Mrip 1; Mln 1, which
*   pulls rl low against the keeper's Mkp 0.42; Mkp 0.42, Mkn1 0.42/0.5,
*   Mkn2 0.42; Mbn 0.5 / Mbp 1 (rl to rlb); Mon 1 / Mop 2, which drive rs
*   into the three stages' Mn6 and Mpr (7.5 um of gate). Mlp1, Mlp2 2 each:
*   at 1 um each (and Mkn1 at L = 0.15) the latch did not release at all
*   on the div bench's 7 GHz clock at fast (a development copy of its part
*   2: rl rose to 0.87 V in each low phase and the keeper pulled it back in
*   each high phase), so the bench's div8_fmax_ghz fell from 8 to 6 at
*   fast; at 2 um with Mkn1 at L = 0.5 it releases at 7 and 8 GHz there
*   (the same deck; rs reaches 1.90 V). The latch adds 2.42 um of gate to
*   ck (Mlp1, Mkn2) beside Mcap's 24 um2.
* - Output inverter Mno W = 2, Mpo W = 4 (L = 0.15): drives the 35 fF of fb
*   wire and pfd input; fb swings -0.02 to 1.84 V at 125 MHz, 20-80 %
*   rise 81 ps and fall 56 ps (a development copy of benches/quad.sp's
*   typical deck, nominal, this file, 12 to 20 ns).
* - The first feedback edges after the release of rstb, before the
*   release latch (not rerun with it; a development
*   deck of the chain: benches/div.sp's nominal drive, rstb released at
*   10 ns with a 100 ps edge through 1 kohm as benches/loop.sp does, each
*   stage's y preset to 0 V as benches/loop.py does; fb's rising 0.9 V
*   crossings): 13.377 and 21.375 ns at typical, 14.041 and 22.039 ns at
*   slow, 13.739 and 21.737 ns at fast; without Mcap 13.339 / 21.338,
*   13.994 / 21.992, 13.709 / 21.708 ns: on the same edge of ck (three
*   periods after the first rising edge that the release lets through),
*   30 to 47 ps later.
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt div8_tspc ck out rstb vdd vss
* load on the clock input (gate on ck, channel to vss): see the header
XMcap vss ck vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* reset release retimed to ck (see the header): rs, the stages' reset
* (active low, as rstb), falls with rstb at once and rises only while ck is
* low. rst = not rstb; rl pulled low by rst, pulled up through two series
* PMOS (gates ck and rst) only while ck is low and rst is low; held by a
* keeper (PMOS gate rlb; NMOS gates rlb and ck in series, on only while ck
* is high, so that it never fights the pull-up); rs = rl through two
* inverters
XMrin rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrip rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp1 nlp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlp2 rl rst nlp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln rl rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn rlb rl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp rlb rl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkp rl rlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn1 rl rlb nkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn2 nkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon rs rlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop rs rlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1 ck q1 rs vdd vss div8_tspc_stage
X2 q1 q2 rs vdd vss div8_tspc_stage
X3 q2 q3 rs vdd vss div8_tspc_stage
XMno out q3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo out q3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends div8_tspc

.subckt div8_tspc_stage ck q rstb vdd vss
XMp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 x q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4 q ck n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn5 n3 y n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 n4 rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr q rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div8_tspc_stage
