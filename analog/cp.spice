* cp: current-steering charge pump of the Slorq PLL, cascode-switched steering
*
* Topology (current steering with an active dump node, the Slorq
* specification's refined block; the charge-pump chapter of "Design of a Phase
* Locked Loop for a Low Power Transceiver" discusses the variants, Fig. 3.2(a)
* and (b)):
* - iref (20 uA sourced in by the bias block) enters an NMOS diode of 4 unit
*   cells. Unit cells are nfet_01v8 w=3 l=2 and pfet_01v8_lvt w=12 l=2, 5 uA
*   each. A cascoded NMOS branch of 16 cells copies 80 uA into a cascoded PMOS
*   diode of 16 cells (vbp), the PMOS reference.
* - Binary legs of 6, 12, 24 and 48 cells (30, 60, 120, 240 uA) on each side,
*   enabled by icp0..icp3 (icp0 the LSB) and en: each bit gates its legs' gate
*   line to iref/vbp through a transmission gate, or pulls it to vss/vdd.
*   Icp = 30 uA x code.
* - Steering: each leg's drain (sp_k, sn_k) goes to out or to the dump node
*   through a pair of cascode devices (PMOS pfet_01v8, NMOS nfet_01v8_lvt,
*   l=0.25), one unit per two cells. The pair's gates switch between an
*   on-level and an off-level: the device that is on is a saturated cascode,
*   so the leg's drain stays where its gate puts it while out moves during a
*   pulse, and the legs' drain capacitance takes no share of the pulse's
*   charge (docs/failures/cp-long-pulse-charge-sharing.md). The current never
*   stops: the mirrors stay in saturation.
* - On-levels that track the corner: a replica of one cascode unit at its
*   unit current, diode-connected, with its source 10 uA x res_high_po below
*   vdd (PMOS, vplr) or above vss (NMOS, vnhr), gives the gate voltage that
*   puts the legs' drains there; two-stage regulators (a low-Vt pair into a
*   mirror, then a common-source device on the rail with a MIM Miller
*   capacitor) copy vplr onto vpl and vnhr onto vnh and source or sink the
*   gate charge; the reference branches' cascodes sit on the same rails, so
*   the references see the legs' drain voltages. Off-levels: vph, an NMOS
*   follower from vdd (about 0.5 V below the PMOS drains), vnl, an NMOS diode.
*   Each rail is decoupled by MOS capacitors in inversion.
* - Drive: the PFD's four lines enter one NAND2/NOR2 each (gated by run), then
*   a skewed inverter, giving xa = up and run, xab = its complement (ya, yab
*   for dn) whose high states overlap at each edge. Each gate line has an NMOS
*   push-pull driver between its rails: the device that turns a pair on is
*   strong and the one that turns it off weaker, so the pair makes before it
*   breaks at both edges of a pulse; the complementary drives cancel the
*   drivers' Miller kicks on the low-swing lines.
* - A unity-gain follower drives the dump node to the voltage of out: an
*   NMOS-input (nfet_01v8_lvt) and a PMOS-input (pfet_01v8_lvt, body at its
*   source) five-transistor OTA in parallel. Each tail is 30 uA plus 30 uA x
*   code (gated lines of their own, so that the tails' drains, which follow
*   the dump node, do not reach the legs' gate lines). 1 pF MIM on dump.
* - cal_hold (with en): the follower input switches from out to a
*   res_high_po divider at vdd/2, and a transmission gate ties dump to out, so
*   the follower holds out at about 0.9 V; the pairs steer all current to dump
*   (run low).
* - en low: all legs, the follower's tails and the rails' biases off, the
*   rails pulled to levels that keep every steering device off, hold gate
*   open; out is left undriven.
*
* Sizes and the reasons for them (development runs of the bench circuits,
* schematic, typical unless said; docs/failures/cp-long-pulse-charge-sharing.md,
* attempt 3, has each step's figures):
* - Cells l=2 um, as before (output resistance, matching). LSB 6 cells, 30
*   uA (25 uA before): at the slow corner the bias block gives the pump
*   17.3 uA, so a code is 26 uA there, at fast 24.6 uA and 37 uA a code.
*   With the oscillator as it now stands, the table that model/pump_table.py
*   draws from the pump's gain on a moving output holds codes 10 to 14
*   (regmap/pump_table.json): the weakest band at slow (band 4 at 1.4 V,
*   code 11) gives 1.63 MHz and the strongest at fast (band 9, code 13)
*   3.38 MHz (the model bench's parameters at each corner), and every band
*   has a code or more to spare.
* - Steering cascodes: pfet_01v8 w=3 l=0.25 nf=2 and nfet_01v8_lvt w=1.5
*   l=0.25 nf=2, a unit per 10 uA, 45 units a side. At l=0.25 the on
*   device's source follows its drain by 1.2 to 2 % (5 % for pfet_01v8_lvt
*   at l=0.35), and the units keep each gate line near 0.15 to 0.2 pF. The
*   PMOS unit w=3 holds the PMOS side saturated higher than w=2 (slow, 1.2 V
*   preset, +300 ps: 0.890 against 0.840) at half again the gate charge; w=4
*   cost ratio at 0.9 V and net charge at slow. nf=2 with out and dump on
*   the shared drain halves the output junctions. The reference branches'
*   cascodes and the replicas are the same units (nf=1 there gave 1.1 to
*   2.5 % UP/DN mismatch: narrow-width threshold).
* - Drain levels (replica sources): vdd - 0.2 V (XRP l=20) and 0.2 V (XRN
*   l=20): a PMOS leg's current moves 1.1 % for each 10 mV of its drain
*   there, an NMOS leg's 0.5 %; the PMOS side keeps some 0.13 V for its
*   cascode below the legs (UP at 1.4 V 1.4 % below its 0.9 V value at
*   typical, 4.3 % at slow). 0.3 V halved that sensitivity but stopped the
*   PMOS side near 1.28 V at slow.
* - Off-levels: vph about 0.4 V below the PMOS drains (XRH l=2, lvt follower
*   w=80 l=0.5); vnl an lvt diode w=80 l=0.5 at 35 uA, about 0.25 V above
*   the NMOS drains. With 0.49 V of PMOS margin each unit leaked 9 nA at slow
*   (idle leakage 316 nA).
* - Rail regulators: first stage 20 uA (4 cells), low-Vt pair w=10 l=0.5
*   into a low-Vt mirror; second stage 80 uA (16 cells) against an NMOS
*   w=20 l=0.5 (vpl) or a PMOS w=40 l=0.5 (vnh); Miller capacitors 2 pF
*   (MIM 32 x 32 um); 12 MOS capacitors w=10 l=10 on vpl and on vnh (about
*   10 pF each), 2 on vph and vnl. The gate charge is 75 to 130 fC a
*   transition; 5T buffers of 120 uA let vpl rise 37 mV under the pulses.
* - Drivers: input NAND2 n6 (series) / p6 and NOR2 n3 / p12 (series), the
*   PFD's lines loaded as by the earlier NAND 5/5 and NOR n2/p9; skewed
*   inverters n4/p24 (UP) and n6/p36 (DN); PMOS lines: pull-downs nfet w=20
*   against lvt pull-ups w=10; NMOS lines: pull-ups nfet_01v8_lvt w=60 and
*   pfet_01v8_lvt w=24 (well at vnh) against pull-downs w=3. The NMOS side's
*   on-level is near 1 V, where its NMOS pull-up has little drive left: its
*   short pulses carry more than their width's charge (150 to 200 ps: 1.16
*   of the DC current, 1.01 beyond 250 ps; width test, out held at 0.9 V).
* - XMND w=2.865: the diode runs at 0.72 V, the legs at their 0.2 V drains,
*   4 % below it; the trim restores 30 uA a code. XMNRP w=2.978: UP/DN
*   mismatch 0.7 % (UP high) without it.
* - Follower: input pairs w=5x4 l=0.5 (NMOS) and w=10x4 l=0.5 (PMOS), half
*   the earlier m=8 (output capacitance 152 against 137 fF); dump need not
*   track out closely now (0.3 V moves a cascode's source by a few mV).
* - Keepers: 40 nA (PMOS trickle w=0.42 l=10 on vbp; NMOS diode w=0.42 l=1)
*   on the legs' drains, so that a disabled leg's drain does not float (the
*   pump bench's quasi-static sweeps stalled on it).
*
* Figures of the benches' latest runs (schematic of this pump; the other
* blocks their schematics as they stood in the working tree; typical / slow /
* fast):
* - benches/cp.sp (`signoff sim signoff/cp.toml pump --corner X
*   --schematic`): range_err_pct 1.44 / 4.26 / 1.66 (the specification's
*   pump.range_err_pct, codes 8 and 15; the UP side sets it), mismatch_pct
*   0.083 / 0.141 / 0.147, i_up_ua 239.2 / 239.6 / 238.5, i_dn_ua 239.4 /
*   240.0 / 238.1, i_code1_ua 30.03 / 30.17 / 29.88, i_code15_ua 448.5 /
*   449.3 / 446.7 (20 uA ideal into iref), vt_lo_v 0.20 and vt_hi_v 1.57 /
*   1.46 / 1.60, q_net_fc 2.63 / 8.91 / 3.00, q_net_worst_fc 4.10 / 10.46 /
*   4.08, i_leak_na 2.51 / 45.2 / 1.93, v_hold_v 0.906 / 0.861 / 0.950,
*   i_hold_ua 523 / 488 / 554.
* - benches/cp_pulse.sp (`signoff sim signoff/slorq.toml cp_pulse --corner
*   X --schematic`, code 11, the PFD with its 299 ps reset pulse): ratio of
*   the charge per cycle to the DC current x error, at 0.9 V, +100 / -100 /
*   +300 / -300 / +800 / -800 ps: typical 0.967 / 0.969 / 0.953 / 0.955 /
*   0.936 / 0.942, slow 0.953 / 0.957 / 0.941 / 0.946 / 0.920 / 0.935, fast
*   0.969 / 0.969 / 0.956 / 0.957 / 0.941 / 0.930; cp_q0_fc -2.63 / -0.34 /
*   -2.28. With the PFD's earlier 217 ps pulse the +-100 ps points read 1.00
*   to 1.05 (the short pulses' excess, below); the presets 0.6 and 1.2 V,
*   run with that pulse, are in the note.
* - Device voltages (benches/cp_pulse.sp, `signoff sim signoff/slorq.toml
*   cp_pulse --corner X`, the drawn pump's extraction, the PFD with its
*   stack holders; 2026-12-22): the largest of the four terms 1.893 V
*   (typical), 1.799 V (slow), 1.988 V (fast) against the 1.95 V rating:
*   over it at fast, set by the net run, which its two series 2 um PMOS
*   hold high only weakly against the switch drivers' edges; not fixed
*   (docs/failures/cp-run-net-overshoot.md).
* - Output capacitance 143 fF (AC at 50 MHz, idle, code 11). Supply current,
*   pump idle, vout 0.4 / 0.9 / 1.4 V, 20 uA iref included: 1.02 / 1.26 /
*   1.03 mA at code 8, 1.45 / 1.83 / 1.47 mA at code 15 (op runs, typical;
*   20 uA with en low).
* - benches/pfd.sp (`signoff sim signoff/slorq.toml pfd --corner X
*   --schematic`, code 8, out held at 0.9 V, the PFD's reset pulse 298.6 /
*   398.9 / 238.2 ps): cp_slope_zero_ua 246.8 / 242.6 / 245.2 against
*   cp_slope_far_ua 238.7 / 236.5 / 236.7 (cp_slope_ratio 1.034 / 1.026 /
*   1.036; 1.171 at typical with the earlier 217 ps pulse, where the NMOS
*   side's short pulses carry more than their width's charge),
*   cp_q0_abs_fc 2.14 / 0.63 / 0.67, dead_zone_ps 0, monotonic 1; the net
*   charge of a whole cycle in lock at code 15, out at 0.5 / 0.9 / 1.3 V:
*   q0_c15_worst_fc 7.51 / 5.53 / 4.53 (docs/failures/pfd-reset-pulse.md).
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd vss
* ---- control logic (minimum-length kit inverters, NAND2, NOR2) ----
* enb = not en ; eni = buffered en ; calb = not cal_hold
* run = NOR(enb, cal_hold): pumping allowed ; runb = not run
* hold = NOR(enb, calb): en and cal_hold ; holdb = not hold
XMNI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI2 eni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI2 eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI3 calb cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI3 calb cal_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNR1 run enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNR2 run cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPR1 nr1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPR2 run cal_hold nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI4 runb run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI4 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNH1 hold enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNH2 hold calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPH1 nh1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPH2 hold calb nh1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNI5 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI5 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* ---- switch drive, full swing: the PFD's four lines see these gates alone ----
* xa1 = NAND(up, run), xb1 = NOR(upb, runb); ya1, yb1 the same for dn, dnb
XMNG1 xa1 up ng1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNG2 ng1 run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG1 xa1 up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG2 xa1 run vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNG3 xb1 upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMNG4 xb1 runb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMPG4 pg4 runb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
XMPG3 xb1 upb pg4 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
XMNG5 ya1 dn ng5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNG6 ng5 run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG5 ya1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG6 ya1 run vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNG7 yb1 dnb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMNG8 yb1 runb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMPG8 pg8 runb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
XMPG7 yb1 dnb pg8 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
* second stage, skewed inverters (PMOS 6x the NMOS): rising edges early,
* falling edges late, so xa/xab (and ya/yab) overlap high at each edge
* xa = up and run, xab = not xa; ya = dn and run, yab = not ya
XMNG2A xa xa1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPG2A xa xa1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XMNG2B xab xb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPG2B xab xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XMNG2C ya ya1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG2C ya ya1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 mult=1 m=1
XMNG2D yab yb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMPG2D yab yb1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 mult=1 m=1
* ---- gate drivers of the steering cascodes, NMOS push-pull between rails ----
* PMOS pairs (guo to out, gud to dump): on at vpl, off at vph; strong
* regular-Vt pull-down to vpl, weaker low-Vt pull-up from vph
* NMOS pairs (gdo to out, gdd to dump): on at vnh, off at vnl; strong
* low-Vt pull-up from vnh with a PMOS (lvt, well at vnh) finishing the edge,
* weak pull-down to vnl
XMDU1 guo xa vpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XMDU2 vph xab guo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMDV1 gud xab vpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XMDV2 vph xa gud vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMDW1 gdo yab vnl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMDW2 vnh ya gdo vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 mult=1 m=1
XMDW3 gdo yab vnh vnh sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XMDX1 gdd ya vnl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMDX2 vnh yab gdd vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 mult=1 m=1
XMDX3 gdd ya vnh vnh sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
* ---- bias: NMOS diode at iref; PMOS reference through a cascoded branch ----
XMND iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.865 l=2 ad=0.8308 as=0.8308 pd=6.31 ps=6.31 mult=4 m=4
XMTNE vgne eni iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTPE vgne enb iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPDE vgne enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMNRP snp vgne vss vss sky130_fd_pr__nfet_01v8 w=2.978 l=2 ad=0.8636 as=0.8636 pd=6.536 ps=6.536 mult=16 m=16
XMNRPC vbp vnh snp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=8 m=8
XMPD spr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16
XMPDC vbp vpl spr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=8 m=8
XMPUE vbp eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* per bit k: onb_k = NAND(icp_k, en), on_k = not onb_k;
* vgn_k = iref when on, else vss ; vgp_k = vbp when on, else vdd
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
* ---- current legs (6, 12, 24, 48 unit cells of 5 uA: 30 uA x code) ----
* each leg's drain (sn_k, sp_k) is steered by its own cascode pair, 3 x 2^k
* units (a unit per two cells), to out or to dump
XMNL0 sn0 vgn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=6 m=6
XMPL0 sp0 vgp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=6 m=6
* keepers: a disabled leg's drain would float between off devices (and the
* bench's quasi-static sweeps stall on it); a trickle of about 40 nA (PMOS
* pfet_01v8_lvt w=0.42 l=10 on vbp) holds each sp_k, a diode-connected
* nfet_01v8 w=0.42 l=1 each sn_k (off at an enabled leg's 0.2 V)
XMPK0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNK0 sn0 sn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPO0 out guo sp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=3 m=3
XMPS0 dump gud sp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=3 m=3
XMNO0 out gdo sn0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=3 m=3
XMNS0 dump gdd sn0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=3 m=3
XMNL1 sn1 vgn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=12 m=12
XMPL1 sp1 vgp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=12 m=12
XMPK1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNK1 sn1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPO1 out guo sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=6 m=6
XMPS1 dump gud sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=6 m=6
XMNO1 out gdo sn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=6 m=6
XMNS1 dump gdd sn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=6 m=6
XMNL2 sn2 vgn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=24 m=24
XMPL2 sp2 vgp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=24 m=24
XMPK2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNK2 sn2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPO2 out guo sp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=12 m=12
XMPS2 dump gud sp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=12 m=12
XMNO2 out gdo sn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=12 m=12
XMNS2 dump gdd sn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=12 m=12
XMNL3 sn3 vgn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=48 m=48
XMPL3 sp3 vgp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=48 m=48
XMPK3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNK3 sn3 sn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPO3 out guo sp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=24 m=24
XMPS3 dump gud sp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=24 m=24
XMNO3 out gdo sn3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=24 m=24
XMNS3 dump gdd sn3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=24 m=24
* ---- follower tail bias: lines of their own (vbnt, vbpt, vtn_k, vtp_k) ----
XMTBN vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4
* ---- follower tail bias: lines of their own (vbnt, vbpt, vtn_k, vtp_k) ----
XMTBNS vbnt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4
* ---- follower tail bias: lines of their own (vbnt, vbpt, vtn_k, vtp_k) ----
XMTBNE vbnt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTBP vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
XMTBPS vbpt vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
XMTBPE vbpt eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT0n vtn0 on0 vbnt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT0p vtn0 onb0 vbnt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKT0 vtn0 onb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU0n vtp0 on0 vbpt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU0p vtp0 onb0 vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKU0 vtp0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT1n vtn1 on1 vbnt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT1p vtn1 onb1 vbnt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKT1 vtn1 onb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU1n vtp1 on1 vbpt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU1p vtp1 onb1 vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKU1 vtp1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT2n vtn2 on2 vbnt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT2p vtn2 onb2 vbnt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKT2 vtn2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU2n vtp2 on2 vbpt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU2p vtp2 onb2 vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKU2 vtp2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT3n vtn3 on3 vbnt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTT3p vtn3 onb3 vbnt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKT3 vtn3 onb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU3n vtp3 on3 vbpt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTU3p vtp3 onb3 vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKU3 vtp3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* ---- dump-node follower: NMOS-input and PMOS-input 5T OTAs in parallel ----
* tails 30 uA base plus 30 uA x code
XMTA ta vbnt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6
XMTA0 ta vtn0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6
XMTA1 ta vtn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=12 m=12
XMTA2 ta vtn2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=24 m=24
XMTA3 ta vtn3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=48 m=48
XMA1 am inp ta vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMA2 dump dump ta vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMA3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
XMA4 dump am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
XMTB tb vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=6 m=6
XMTB0 tb vtp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=6 m=6
XMTB1 tb vtp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=12 m=12
XMTB2 tb vtp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=24 m=24
XMTB3 tb vtp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=48 m=48
XMB1 bm inp tb tb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4
XMB2 dump dump tb tb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4
XMB3 bm bm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMB4 dump bm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* dump node capacitor, about 1 pF
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1
* ---- cal_hold: follower input from out to a mid-supply divider, dump tied to out ----
XMG1n inp holdb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG1p inp hold out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG2n inp hold vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG2p inp holdb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMG3n out hold dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMG3p out holdb dump vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XRT vdd vref vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB vref vrb vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XMNF vrb hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* ---- rails of the gate drivers ----
* vbt: a plain PMOS bias, 20 uA, for the rails' PMOS sources
XMNT vbt vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
XMPT vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4
XMPTE vbt eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* vpl: PMOS cascode unit (replica, diode) at its unit current, source at
* vdd - 10 uA x XRP: vplr; a two-stage regulator copies it onto vpl
XRP vdd yp vss sky130_fd_pr__res_high_po_0p35 l=20.0 mult=1 m=1
XMBP vplr vplr yp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 m=1
XMNBP vplr vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMTP tp vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4
XMP1 g1 vplr tp tp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMP2 otap1 vpl tp tp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMP3 otap1 otap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMP4 g1 otap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMSP vpl g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
XMPSP vpl vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16
XCCP vpl g1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1
* vnh: NMOS cascode unit (replica, diode) at its unit current, source at
* 10 uA x XRN above vss: vnhr; a two-stage regulator copies it onto vnh
XRN yn vss vss sky130_fd_pr__res_high_po_0p35 l=20.0 mult=1 m=1
XMBN vnhr vnhr yn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 mult=1 m=1
XMPBN vnhr vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=2 m=2
XMTN tn vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
XMN1 g2 vnhr tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMN2 otan1 vnh tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMN3 otan1 otan1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMN4 g2 otan1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMSN vnh g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1
XMNFB vnh vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16
XCCN vnh g2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1
* vph: NMOS follower from vdd, gate at vdd - 10 uA x XRH; vnl: NMOS diode
XRH vdd yh vss sky130_fd_pr__res_high_po_0p35 l=2.0 mult=1 m=1
XMNYH yh vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMPH vdd yh vph vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 mult=1 m=1
XMNPH vph vgne vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
XMNL vnl vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 mult=1 m=1
XMPNL vnl vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=8 m=8
* en low: the rails to levels that keep every steering device off (vpl and
* vph to vdd, vnh and vnl to vss), the regulators' output devices off
XMEPL vpl eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMEPH vph eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMENH vnh enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMENL vnl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMEG1 g1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMEG2 g2 eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* decoupling of the rails: MOS capacitors in inversion
XMCPL vdd vpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12
XMCNH vss vnh vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12
XMCPH vss vph vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XMCNL vdd vnl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
.ends cp
