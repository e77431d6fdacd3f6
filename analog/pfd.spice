* pfd: phase-frequency detector of the Slorq PLL
*
* Ports: ref, fb in; up, upb, dn, dnb to the pump's four switch lines;
* updn = UP OR DN, to the lock detector's retiming flop (analog/retime.spice).
*
* Topology: two TSPC flip-flops with their data tied high, one clocked by
* ref (UP side, nodes ...u), one by fb (DN side, nodes ...d). In each, node
* a is precharged through MP1/MP2 while rst and the clock are low and pulled
* low by rst; node b falls on the clock's rising edge while a is high. An
* inverter gives the active-high pulse c (cu, cd), a second one cb (cub,
* cdb); up and dn come from cb through a third inverter, upb and dnb
* through an always-on transmission gate whose delay matches it, so that
* each complementary pair crosses together at the pump's switches.
* Reset through a delay, against dead zone: rst = AND(cu, cd) (NAND, then
* an inverter) pulls a low in both flops and ends both pulses. The loop
* c -> NAND -> inverter -> rst -> a -> b -> c keeps UP and DN both high for
* about 218 ps at zero phase error (typical): both pump paths get a full
* pulse in lock, so a phase error of a few ps moves the pump's charge in
* proportion (no dead zone, figures below). updn = OR(cu, cd) (NOR, then
* an inverter). The reset NAND and the updn NOR are each two halves with
* the series order swapped, so that cu and cd see equal loads.
*
* Sizes and the figures measured with them, from benches/pfd.sp (the pump,
* analog/cp.spice, at code 8 with its output at 0.9 V, and 7.5 fF of wire
* on each switch line; the retiming flop on updn; typical / slow / fast):
* - TSPC flops (MP1/MP2 1/0.15 in series, MN3 0.5; MP4, MN5, MN6 1.5): the
*   flops' own nodes are linear, bu minus bd width following e with a slope
*   of 1.01 over +-2 ps (development run of the bench's circuit, typical).
* - Output chain, inverters 2/4 (bu -> c), 4/8 (c -> cb), 3.5/10.5
*   (cb -> up, dn) and transmission gate 1.8/3.6 (cb -> upb, dnb): set for
*   the transfer slope near zero and the pair alignment with the pump as
*   load. slope_zero = 1.055 / 1.045 / 1.060 (out(2) - out(-2) over 4 ps),
*   gain_err_small_pct = 5.7 / 4.7 / 6.0 (-10 to +10 ps), gain_err_pct =
*   4.4 / 4.1 / 3.8 (-500 to +500 ps); up_upb_skew_ps = 1.69 / 1.34 / 2.17,
*   dn_dnb_skew_ps = 2.26 / 1.91 / 2.68. The chain at about half these
*   sizes (1/2, 2/4, 1.7/4.6, gate 1/2) gave slope 1.17 and pair skews up
*   to 6.8 ps on the same circuit (typical, development run;
*   docs/failures/pfd-output-chain-gain.md).
* - Reset NAND halves 0.5/1, inverter 1/2: reset_pulse_ps = 217.7 / 289.0 /
*   171.5 (the shorter of UP and DN at e = 0, vdd/2). Path at typical, from
*   ref at vdd/2 (development run, e = 0): bu falls at 40 ps, cu rises at
*   92, up at 162, rst at 176; bu rises at 252, cu falls at 297, up at 379;
*   rst is high for 181 ps. No dead zone: dead_zone_ps = 0 (every point
*   from 2 to 1000 ps within 10% of e) and monotonic = 1 (out and the pump
*   charge q rise at every step) at all three corners. The pump's charge
*   slope at zero, cp_slope_zero_ua = 219 / 213 / 230, is above its slope
*   for long pulses, cp_slope_far_ua = 188 / 187 / 191 (+-500 ps).
* - UP/DN match at e = 0: up_dn_width_diff_ps = 1.00 / 1.06 / 0.76 (DN the
*   wider), up_dn_skew_ps = 0.51 / 0.54 / 0.46, offset_abs_ps = 0.94 / 1.03
*   / 0.69. About 0.4 ps of it is the retiming flop's clock input on the ref
*   net (docs/failures/pfd-gate-input-order.md). The pump's own net charge
*   at e = 0, cp_q0_abs_fc = 2.67 / 5.09 / 0.78 fC (DN), is much the larger
*   offset: q(e) crosses zero near e = +12 / +24 / +3.5 ps (interpolated
*   between swept points).
* - updn NOR halves 0.5/1, inverter 0.5/1: drives the retiming flop's d; the
*   window and timing that it gives are in analog/retime.spice.
* - fmax_mhz = 1000 / 1000 / 1500: +-200 ps gives out(+200) - out(-200)
*   within 10% of 400 ps up to that reference frequency.
.subckt pfd ref fb up upb dn dnb updn vdd vss
* TSPC flop u, clocked by ref, data high, reset by rst
XMP1u n1u rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMP2u au ref n1u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMN3u au rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMP4u bu au vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN5u bu au n2u vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN6u n2u ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
* cu: active-high pulse; cub its complement, driving the output pair
XMNAu cu bu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMPAu cu bu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMNBu cub cu vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMPBu cub cu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1
* up through an inverter, upb through an always-on transmission gate of matched delay
XMNCu up cub vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 mult=1
XMPCu up cub vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nf=1 mult=1
XMNTu upb vdd cub vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 mult=1
XMPTu upb vss cub vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 nf=1 mult=1
* TSPC flop d, clocked by fb, data high, reset by rst
XMP1d n1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMP2d ad fb n1d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMN3d ad rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMP4d bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN5d bd ad n2d vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMN6d n2d fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
* cd: active-high pulse; cdb its complement, driving the output pair
XMNAd cd bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMPAd cd bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMNBd cdb cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
XMPBd cdb cd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1
* dn through an inverter, dnb through an always-on transmission gate of matched delay
XMNCd dn cdb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 mult=1
XMPCd dn cdb vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nf=1 mult=1
XMNTd dnb vdd cdb vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 mult=1
XMPTd dnb vss cdb vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 nf=1 mult=1
* reset: NAND(cu, cd), then an inverter; rst active high
* NAND in two halves with the series order swapped, so cu and cd see equal loads
XMNNa rn0 cu nn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNb nn1 cd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNc rn0 cd nn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNNd nn2 cu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPNa rn0 cu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPNb rn0 cd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNR rst rn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPR rst rn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
* updn = cu OR cd, for the lock detector
* NOR in two halves with the series order swapped, so cu and cd see equal loads
XMNOa orn cu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNOb orn cd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPOa no1 cu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOb orn cd no1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOc no2 cd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPOd orn cu no2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNO updn orn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPO updn orn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
.ends pfd
