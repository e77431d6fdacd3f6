* retime: the lock detector's retiming flop of the Slorq PLL
*
* Ports: d = the pfd's updn (UP OR DN), ck = the reference, q = lock_smp,
* the logic's input.
*
* What q (lock_smp) means, for the logic:
* - q is updated by each rising edge of ck (the reference) and holds until
*   the next one. After reference edge n it reports the comparison of
*   reference edge n-1 with its feedback edge: the UP/DN pulse of that cycle
*   (for ref ahead, the UP pulse starting at edge n-1; for fb ahead, the
*   DN pulse that ends just after edge n-1).
* - q = 0: that pulse was shorter than the window, i.e. the phase error of
*   the last cycle was inside the window. Low means "inside".
* - q = 1: the phase error of the last cycle was outside the window, or d
*   had been high for longer than the delay line (dly_rise_ps below) at the
*   sampling edge: a pulse that does not end (as with a frequency error or
*   a stopped feedback; not simulated here).
* - Window (benches/retime.sp, `signoff sim signoff/slorq.toml retime
*   --corner X`, schematic, 2026-12-22; the pfd with 22 fF switch loads in
*   place of the pump drives d; bisection to 6.25 ps): q = 1 from |e| =
*   600 ps on both sides at typical, 843.75 ps at slow, 481.25 ps (ref
*   ahead) and 475 ps (fb ahead) at fast (600 / 837.5 / 437.5 ps with the
*   delay line of long-channel devices before). q = 0 at e = 0 and +-200
*   ps, q = 1 at +-1500 ps at all three.
* - Timing: q settles (vdd/2) 236.8 ps after ck's rising edge (vdd/2) when
*   falling, 154.7 ps when rising at typical; 328.3 / 204.9 ps slow,
*   167.5 / 120.6 ps fast (ramp run of that bench, e = -1000 ps + 250 ps a
*   cycle: q falls after ref edge 3 and rises after edge 8 at typical,
*   edges 2 and 9 slow, 4 and 7 fast; each one edge after the cycle whose
*   error crossed the window). q is then stable for
*   the rest of the reference period. A logic flop clocked within 328.3 ps
*   (slow) after ck rises would catch q moving: sample it later, e.g. on
*   ck's falling edge, or through a synchroniser. q changes only after ck's
*   rising edges, but flop 2 itself can go metastable when d2 moves at its
*   sampling edge (a pulse that ends just before that edge, ref ahead by
*   nearly a period, or fb ahead by about the delay line's rise delay, so
*   that dly rises at that edge); neither happens inside the window.
*
* Topology:
* - Asymmetric delay line on d: four inverters, alternately with a
*   0.42/0.15 NMOS or PMOS on the edge that follows d rising and a stronger
*   device (1.2/0.15 PMOS, 0.6/0.15 NMOS) on the other, each node loaded
*   by an NMOS gate to vss and a PMOS gate to vdd (0.44/1 each); then two
*   inverters 0.5/1 that square the edge: dly rises dly_rise_ps after d
*   rises and falls dly_fall_ps after d falls.
* - Flop 1: static master-slave transmission-gate flop (gates 0.5/0.15,
*   inverters 0.5/1, weak feedback inverters 0.42/0.42), clocked by d's
*   falling edge (c1 = not d, c1b), data dly: it stores 1 when d was high
*   longer than the delay line when the pulse ended.
* - d2 = q1 OR dly, as NAND(not q1, not dly) = NAND(s11, dlyb) (PMOS 0.5,
*   series NMOS 0.6): also 1 while d is still high, longer than the delay,
*   at the sampling edge.
* - Flop 2: the same flop, clocked by ck itself and its complement c2b (an
*   inverter 1/2), its master inverter 1/2; q = not s12 through an
*   inverter 0.5/1 (5 fF of the logic's input and wire in the benches).
* - Every node of the clocks, the flops, dly, dlyb and d2 carries an NMOS
*   gate to vss and a PMOS gate to vdd (1.5/0.5 each; 2/0.5 on c2b; 1/0.5
*   on s12 and 0.75/0.5 on s22 and s32, flop 2's slave, for q's delay), the
*   NAND's inner node na1 a PMOS gate (1.5/0.5), d (the pfd's updn) one of
*   each at 3/0.5. Each NMOS gate holds its node when it is high (the
*   channel is inverted there) and each PMOS gate when it is low.
*
* Device voltages (why the capacitors): the kit's 1.8 V devices are held
* to 1.95 V on |Vgs|, |Vgd|, |Vgb|, |Vds| and the junctions, the range in
* which SkyWater's SKY130 documentation gives the SPICE models as valid
* (not a reliability limit); at fast (1.89 V) that leaves 0.06 V past
* either rail on any node. The design before went to 2.131 / 2.035 /
* 2.201 V (typical / slow / fast) on the delay line's w4: when d fell, w3
* rose in about 20 ps (its 1.2 um PMOS into a light node) and pushed w4
* 0.33 V above vdd through the gate of XMPW4 (then 0.42/0.65: its channel
* charge and overlap, about 2.3 fF of gate on a node of about 4 fF) before
* XMNW4 pulled w4 down; the drain junction of XMPW4 clamped it (0.31 to
* 0.33 V forward). w1 to w3 did the same (2.02 V at typical), and at fast
* some 20 nodes of the flops went 0.06 to 0.27 V past a rail (the
* transmission gates' clock charge into their store nodes, the NOR's PMOS
* stack node at 2.10 V). With a short device and a capacitor in place of
* each long-channel device, the gate charge that a fast edge couples into
* a node falls, by an estimate for the same delay (charge as W L, current
* as W / L), as (L_new / L_old)^2, about 1/19; the capacitors on the
* flops' nodes take each node's kick below the margin; the NAND in place
* of the NOR holds its inner node through a conducting device or its
* capacitor; ck, the reference net itself (30 fF of wire in the benches),
* clocks flop 2 directly in place of a buffered copy, one lightly loaded
* node fewer. docs/failures/retime-device-voltage.md has the development
* runs.
*
* Sizes and the figures measured with them (benches/retime.sp, schematic,
* 2026-12-22):
* - Delay line, its capacitors 0.44/1: set the window. dly_rise_ps =
*   736.0 typical, 998.8 slow, 561.3 fast; dly_fall_ps = 426.4, 555.6,
*   339.8 (e = +1500 ps run; d is the pfd's updn, 1750, 1837 and 1691 ps
*   wide). The window is about the rise delay less updn's width beyond |e|,
*   plus flop 1's timing (its clock c1 is slowed by its capacitors).
* - dly falls 339.8 ps (fast) to 555.6 ps (slow) after d, while flop 1's master
*   closes one to two inverter delays after d falls (c1, c1b): the value
*   stored is dly before it falls.
* - q within 0.02 V of vss over the cycle (from 0.45 ns after the ref
*   edge) at e = 0 and +-200 ps (q_lock_max_v 0.00088 typical, 0.0195 slow,
*   0.00045 fast), and within 2 mV of vdd at +-1500 ps (q_out_min_v 1.7988
*   of 1.8, 1.7086 of 1.71, 1.8890 of 1.89).
* - Device voltages (vdev_rt_*_v, every MOSFET over every time point of the
*   bench's 26 transient runs): |Vgs| / |Vgd| / |Vgb| / |Vds| 1.852 /
*   1.860 / 1.852 / 1.850 V at typical, 1.764 / 1.771 / 1.764 / 1.764 V at
*   slow, 1.941 / 1.941 / 1.941 / 1.940 V at fast (the largest at fast on
*   MNS2, flop 2's slave inverter, and MNC2, c2b's inverter); junctions
*   reverse 1.852 / 1.764 / 1.941 V, forward at most 0.052 / 0.054 / 0.051
*   V. Within 1.95 V at the three corners. Over the 12 combinations of
*   process, -40 / 85 C and 1.71 / 1.89 V (model/pvt.py decks, development
*   runs, 2026-12-22): within 1.95 V at nine, over at ss with 1.89 V
*   (1.957 V at -40 C, 1.954 V at 85 C, gate to drain of MPOa), and at
*   tt, -40 C, 1.89 V the deck stopped on the bench's start-up at e =
*   -1200 ps (docs/failures/retime-device-voltage.md). Not run: the
*   transistor loop.
.subckt retime d ck q vdd vss
* delay line on d: four inverters, each slow on the edge that follows d
* rising (a 0.42/0.15 device into its node's capacitors) and fast on the
* other (1.2/0.15 PMOS, 0.6/0.15 NMOS)
XMNW1 w1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPW1 w1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 mult=1
XMPW2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNW2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
XMNW3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPW3 w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 mult=1
XMPW4 w4 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNW4 w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
* the delay line's capacitors: an NMOS gate to vss and a PMOS gate to vdd
* (W/L = 0.44/1 each) on each of w1 to w4
XMCN_w1 vss w1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCP_w1 vdd w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCN_w2 vss w2 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCP_w2 vdd w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCN_w3 vss w3 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCP_w3 vdd w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCN_w4 vss w4 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
XMCP_w4 vdd w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 nf=1 mult=1
* two inverters square the delay line's edge: dly follows d
XMNH1 dlyb w4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPH1 dlyb w4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNH2 dly dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPH2 dly dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* the input's capacitors (3/0.5 each), on the pfd's updn
XMCN_d vss d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1
XMCP_d vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1
* clock of flop 1: the falling edge of d (end of the UP/DN pulse)
XMNC1 c1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC1 c1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNC1B c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC1B c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* static master-slave flop 1: D=dly, rising edge of c1; s21 = q1, s11 = not q1
XMNT11 m11 c1b dly vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT11 m11 c1 dly vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNM1 m21 m11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPM1 m21 m11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNMF1 m31 m21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPMF1 m31 m21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT21 m11 c1 m31 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT21 m11 c1b m31 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNT31 s11 c1 m21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT31 s11 c1b m21 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNS1 s21 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPS1 s21 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNSF1 s31 s21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPSF1 s31 s21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT41 s11 c1b s31 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT41 s11 c1 s31 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
* d2 = q1 OR dly = NAND(s11, dlyb); dlyb's NMOS next to the output, so that
* the inner node na1 follows d2 through it while dlyb is high
XMPOa d2 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPOb d2 dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNOa d2 dlyb na1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
XMNOb na1 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
* clock of flop 2: the reference itself (ck) and its complement c2b
XMNC2 c2b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPC2 c2b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
* static master-slave flop 2: D=d2, rising edge of ck
XMNT12 m12 c2b d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT12 m12 ck d2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNM2 m22 m12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPM2 m22 m12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMNMF2 m32 m22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPMF2 m32 m22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT22 m12 ck m32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT22 m12 c2b m32 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNT32 s12 ck m22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT32 s12 c2b m22 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNS2 s22 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPS2 s22 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNSF2 s32 s22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPSF2 s32 s22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT42 s12 c2b s32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT42 s12 ck s32 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
* the flops' capacitors: an NMOS gate to vss and a PMOS gate to vdd on every
* node of the clocks, the flops, dly, dlyb and d2 (W/L = 1.5/0.5 each; 2/0.5
* on c2b; 1/0.5 on s12, 0.75/0.5 on s22 and s32, for q's delay); a PMOS gate
* (1.5/0.5) on the NAND's inner node na1
XMCN_c1 vss c1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_c1 vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_c1b vss c1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_c1b vdd c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_c2b vss c2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMCP_c2b vdd c2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
XMCN_m11 vss m11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m11 vdd m11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_m21 vss m21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m21 vdd m21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_m31 vss m31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m31 vdd m31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_s11 vss s11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_s11 vdd s11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_s21 vss s21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_s21 vdd s21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_s31 vss s31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_s31 vdd s31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_dly vss dly vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_dly vdd dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_dlyb vss dlyb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_dlyb vdd dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_d2 vss d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_d2 vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_na1 vdd na1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_m12 vss m12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m12 vdd m12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_m22 vss m22 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m22 vdd m22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_m32 vss m32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCP_m32 vdd m32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMCN_s12 vss s12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMCP_s12 vdd s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMCN_s22 vss s22 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 mult=1
XMCP_s22 vdd s22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 mult=1
XMCN_s32 vss s32 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 mult=1
XMCP_s32 vdd s32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 mult=1
* output: q = not s12 (s12 holds not d2)
XMNQ q s12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPQ q s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
.ends retime
