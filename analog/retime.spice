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
*   --corner X`, 2026-12-22; the pfd with 22 fF switch loads in place of
*   the pump drives d; bisection to 6.25 ps): q = 1 from |e| = 600 ps on
*   both sides at typical, 837.5 ps at slow, 437.5 ps at fast (the PFD's
*   302 ps reset pulse widens updn; 587.5 / 806.25 / 437.5 ps with the pfd
*   before its holders, 668.75 / 943.75 / 462.5 ps with the earlier 217 ps
*   pulse). q = 0 at e = 0 and +-200 ps, q = 1 at +-1500 ps at
*   all three.
* - Timing: q settles (vdd/2) 213 ps after ck's rising edge (vdd/2) when
*   falling, 176 ps when rising at typical; 287 / 234 ps slow, 158 / 136 ps
*   fast (ramp run of that bench, e = -1000 ps + 250 ps a cycle: q falls
*   after ref edge 3 and rises after edge 8 at typical, edges 2 and 9
*   slow, 4 and 7 fast: each one edge after the cycle whose error crossed
*   the window). q is then stable for the rest of the reference period.
*   A logic flop clocked within 0.29 ns (slow) after ck rises would catch
*   q moving: sample it later, e.g. on ck's falling edge, or through a
*   synchroniser. q changes only after ck's rising edges, but
*   flop 2 itself can go metastable when d2 moves at its sampling edge
*   (a pulse that ends just before that edge, ref ahead by nearly a
*   period, or fb ahead by about the delay line's rise delay, so that dly
*   rises at that edge); neither happens inside the window.
*
* Topology:
* - Asymmetric delay line on d: four inverters, alternately with a
*   long-channel NMOS or PMOS (W/L = 0.42/0.65) on the edge that follows d
*   rising and minimum-length devices (1.2/0.15 PMOS, 0.6/0.15 NMOS) on the
*   other, then two inverters 0.5/1 that square the edge: dly rises
*   dly_rise_ps after d rises and falls dly_fall_ps after d falls.
* - Flop 1: static master-slave transmission-gate flop (gates 0.5/0.5,
*   inverters 0.5/1, weak feedback inverters 0.42/0.42), clocked by d's
*   falling edge (c1 = not d), data dly: it stores 1 when d was high longer
*   than the delay line when the pulse ended.
* - d2 = q1 OR dly (NOR 0.5 / 1.5 series PMOS, inverter 0.5/1): also 1 while
*   d is still high, longer than the delay, at the sampling edge.
* - Flop 2: the same flop, clocked by ck's rising edge through two inverters
*   0.5/1, data d2; q through an inverter 1/2 (5 fF of the logic's input and
*   wire in the benches).
*
* Sizes and the figures measured with them (benches/retime.sp):
* - Delay line L = 0.65 um: sets the window. dly_rise_ps = 836.9 typical,
*   1141.5 slow, 614.8 fast; dly_fall_ps = 180.5, 238.2, 141.2 (e = +1500 ps
*   run; d is the pfd's updn, 1757, 1841 and 1702 ps wide). The first cut at
*   L = 2 um gave a window above 3 ns (docs/failures/retime-window-delay.md).
*   The window is about the rise delay less updn's width beyond |e|
*   (updn_1500_ps - 1500 = 257 ps typical, 341 slow, 202 fast): 836.9 - 257
*   = 580 against 600 typical, 1141.5 - 341 = 801 against 837.5 slow,
*   614.8 - 202 = 413 against 437.5 fast; the rest (+20 to +37 ps) is flop
*   1's timing.
* - dly falls 141 ps (fast) to 238 ps (slow) after d, while flop 1's master
*   closes one to two inverter delays after d falls (c1, c1b): the value
*   stored is dly before it falls.
* - Flop and output sizes (near the minimum): q within 2 mV of vss over the
*   cycle at e = 0 and +-200 ps (q_lock_max_v 0.0014 typical, 0.0019 slow,
*   0.0010 fast), and within 4 mV of vdd at +-1500 ps (q_out_min_v 1.7961 of
*   1.8, 1.7065 of 1.71, 1.8863 of 1.89).
.subckt retime d ck q vdd vss
* asymmetric delay: d rising is slowed by the long-channel devices, d falling passes fast
XMNW1 w1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPW1 w1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 mult=1
XMPW2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNW2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
XMNW3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPW3 w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 mult=1
XMPW4 w4 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNW4 w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 mult=1
XMNH1 dlyb w4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPH1 dlyb w4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNH2 dly dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPH2 dly dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* clock of flop 1: the falling edge of d (end of the UP/DN pulse)
XMNC1 c1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC1 c1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNC1B c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC1B c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* static master-slave flop 1: D=dly, rising edge of c1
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
* d2 = q1 OR dly (dly high: d has been high longer than the delay, e.g. a stuck pulse)
XMNOa orn s21 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNOb orn dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPOa no1 s21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMPOb orn dly no1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
XMNO d2 orn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPO d2 orn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* clock of flop 2: the reference, buffered
XMNC2 c2b ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC2 c2b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNC2B c2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPC2B c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* static master-slave flop 2: D=d2, rising edge of c2
XMNT12 m12 c2b d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT12 m12 c2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNM2 m22 m12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPM2 m22 m12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNMF2 m32 m22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPMF2 m32 m22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT22 m12 c2 m32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT22 m12 c2b m32 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNT32 s12 c2 m22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT32 s12 c2b m22 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMNS2 s22 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPS2 s22 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMNSF2 s32 s22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMPSF2 s32 s22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XMNT42 s12 c2b s32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
XMPT42 s12 c2 s32 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
* output: q = not s12 (s12 holds not d2)
XMNQ q s12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
XMPQ q s12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
.ends retime
