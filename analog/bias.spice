* bias: resistor-referenced current source of the Slorq PLL, with start-up
* and one PMOS output leg for each receiving block
*
* Topology: a Vgs/R loop. M1 (nfet_01v8 w=10 l=1) senses the top x of a
* res_high_po resistor R1; the follower M2 (nfet_01v8_lvt) closes the loop, so
* that I = Vgs(M1) / R1 = 25 uA. The PMOS diode M3 (5 cells) carries I and
* sets vbp; M4 (5 cells) feeds M1. Output legs are pfet_01v8_lvt cells w=8 l=2
* of 5 uA on vbp: iref_cp 4 cells (20 uA), iref_vco 20 cells (100 uA), and 10
* cells (50 uA) each for iref_cml, iref_div, iref_bi, iref_bq, iref_bib,
* iref_bqb and iref_bfb.
* Why Vgs/R and not a beta multiplier: every output times any res_high_po
* resistance elsewhere in the IP is a multiple of Vgs(M1), so the loop
* filter's R1 x Icp (loop bandwidth) and resistor-loaded swings keep their
* values across the resistor corners; what is left is the spread of Vgs.
* Start-up: the weak PMOS XMS1 (w=0.42 l=8) lifts s while x is low, and XMS4
* (w=1 l=1) pulls vbp down until x rises and XMS2 (w=10 l=0.5) pulls s back
* to vss (s = 3 mV in operation).
* en low: vbp pulled to vdd (all outputs off), y and s pulled to vss.
*
* Sizes and the figures they were set for (benches/bias.sp, loads nfet_01v8
* diodes W/L = 4/1):
* - R1 res_high_po_0p35 l=27.6: 28.42 kohm in the kit at typical (an op of
*   the resistor alone at 0.708 V, the level of x in the bias bench's op;
*   the earlier figure here, 27.9 kohm, was x over a branch current of
*   25.3 uA, not the resistor's own value). Outputs at typical i_cp_ua = 20.27, i_vco_ua = 99.95,
*   50.36 for each 50 uA output; i_bias_ua = 524.8.
* - Spread: slow 17.29 / 85.13 / 42.93 uA (-15 %), fast 24.56 / 121.2 /
*   61.04 uA (+21 %), mostly the resistor corner; i_cp 20.13 uA at 1.71 V and
*   20.39 uA at 1.89 V (typical process, op runs).
* - Output cells l=2: the 100 uA leg, whose diode sits at 1.045 V, is within
*   0.1 % of its nominal at typical.
* - No capacitor at y: vbp (about 14 pF of gates, estimated from area) is the
*   one dominant pole; startup_ns = 60 typical, 105 slow, 30 fast, with no
*   overshoot (overshoot_pct under 0.05).
* - en low: i_off_na = 0.90 typical, 5.4 slow, 0.18 fast.
.subckt bias en iref_cp iref_vco iref_cml iref_div iref_bi iref_bq iref_bib iref_bqb iref_bfb vdd vss

* ---- enable logic ----
XMNI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* ---- Vgs/R core: I = Vgs(M1) / R ----
* M1 senses the resistor top x; M2 (follower) closes the loop; M3 diode, M4 feeds M1
XM1 y x vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XM2 vbp y x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XR1 x vss vss sky130_fd_pr__res_high_po_0p35 l=27.6 mult=1 m=1
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=5 m=5
XM4 y vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=5 m=5

* ---- enable: en low pulls vbp to vdd (all PMOS off) and y to vss ----
XMEP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMEN y enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* ---- start-up: s high (weak pull-up) while x is low pulls vbp down ----
XMS1 s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMS2 s x vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMS3 s enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMS4 vbp s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* ---- output legs: PMOS cells w=8 l=2 of 5 uA each, sourcing into the blocks' NMOS diodes ----
XMO_cp iref_cp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
XMO_vco iref_vco vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=20 m=20
XMO_cml iref_cml vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_div iref_div vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_bi iref_bi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_bq iref_bq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_bib iref_bib vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_bqb iref_bqb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
XMO_bfb iref_bfb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
.ends bias
