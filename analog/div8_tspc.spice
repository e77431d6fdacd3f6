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
*
* Sizes and the figures they give (benches/div.sp, typical corner)
* - Stage devices W = 2 (Mn1 W = 1), L = 0.15, Mpr W = 0.5: the first
*   cut's widths, kept: the divider divides a 0 to vdd pulse
*   clock (edges a quarter of the period, through 100 ohm, output loaded
*   with 30 fF of fb wire and 5 fF of pfd input) at every point of the
*   sweep from 1 to 6 GHz (div8_fmax_ghz = 6; slow 5, fast 7), five times
*   or more the 1.0 GHz it takes in the loop; supply current i_div8_ua =
*   63.3 uA (slow 61.8, fast 64.3) clocked at 1.0 GHz by the feedback
*   cml2cmos.
* - Device voltages (benches/div.sp, the chain's div8_tspc, 6 to 22 ns;
*   gs / gd / gb / ds): 1.959 / 2.114 / 2.058 / 2.055 V at typical, 1.861 /
*   2.005 / 1.952 / 1.949 V at slow, 2.054 / 2.217 / 2.156 / 2.152 V at
*   fast: over the 1.95 V rating that the bench states (SkyWater's SKY130
*   device documentation) at every corner. The dynamic nodes (x, y, n1, n2)
*   and each q go 0.1 to 0.24 V past the rails at the clock's edges; not
*   fixed (docs/failures/div8-tspc-device-voltage.md).
* - Output inverter Mno W = 2, Mpo W = 4 (L = 0.15): drives the 35 fF of fb
*   wire and pfd input; fb swings -0.02 to 1.84 V at 125 MHz in the quad
*   bench's feedback chain (benches/quad.sp circuit, typical, nominal).
* - Junction areas and perimeters: ad = as = 0.29 W, pd = ps = 2 W + 0.58
*   (um).
.subckt div8_tspc ck out rstb vdd vss
X1 ck q1 rstb vdd vss div8_tspc_stage
X2 q1 q2 rstb vdd vss div8_tspc_stage
X3 q2 q3 rstb vdd vss div8_tspc_stage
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
