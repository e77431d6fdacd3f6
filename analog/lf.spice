* lf: Slorq loop filter, third-order passive (res_high_po and cap_mim_m3_1)
*
* Topology (ports: in = pump output, out = vtune, vss):
*
*   in --+-- R1 -- n1 -- C1 -- vss      zero:       fz = 1 / (2 pi R1 C1)
*        +-- C2 ------------- vss      first pole: b = tau2/tau3 = 1 + C1/(C2 + C3)
*        +-- R3 -- out -- C3 -- vss    third pole: R3 with C3 (plus the varactor)
*
*   Zf(s) = Vout/Iin = (1 + s R1 C1) / ( s [ C2 (1 + s R1 C1)(1 + s R3 C3)
*                                           + C1 (1 + s R3 C3) + C3 (1 + s R1 C1) ] )
*   (model/loop.py, zf), the filter of "Design of a Phase Locked Loop for a
*   Low Power Transceiver", chapter "Loop Filter", with the R3-C3 section added.
*
* Every capacitor has one plate on vss: the bottom plate (met3, the second
* terminal of cap_mim_m3_1) goes to vss, so its parasitic to the substrate
* is shorted and adds nothing to the filter.  The resistors' bodies (third
* terminal) are on vss.
*
* Design (model/loop.py, design_for_bandwidth; the run was
*   python3 -m model.loop --icp-ua 200 --kvco-mhz-v 120 --n 32 --bw-mhz 2.5
*     --b 20 --f3-ratio 15 --c3-share 0.5 --c-load-pf 0.3):
* - Icp = 200 uA (code 8), N = 32, fref = 125 MHz; KVCO = 120 MHz/V, the
*   planning figure while the oscillator bench had no measured gain yet.
*   With the measured gain (KVCO 93.1 MHz/V at the locked vtune of band 7,
*   loop bench at typical) the same filter gives 1.95 MHz and 60.1 deg at
*   200 uA, and 2.42 MHz and 60.8 deg at 250 uA (code 10) (model/loop.py
*   with --kvco-mhz-v 93.1 and the values below): the filter stays, and
*   the pump-current table is to set the code by band.
* - Closed-loop -3 dB bandwidth 2.5 MHz, the geometric centre of the
*   specification's 1.5 to 4 MHz: a KVCO spread of x/1.4 to x1.4 (85 to
*   170 MHz/V) at Icp = 200 uA then gives 1.79 to 3.56 MHz (model), and the
*   kit's resistor/capacitor corners give 2.93 (slow) and 2.14 MHz (fast)
*   at 120 MHz/V.
* - b = 20 (peak phase advance of the zero/pole pair 64.8 deg, eq. 4.7 of
*   the reference); the crossover (1.59 MHz) is placed at the phase peak.
* - Third pole at 15 x the crossover (R3 C3 total: 23.8 MHz, 5 x below
*   fref): it costs 3.7 deg of margin (64.4 deg with R3 = 0, model) and
*   cuts |Zf| at fref by a factor 2.9 (877 to 303 ohm) against C2 and C3
*   in parallel.  C3 total (varactor included) = C2.
* - Varactor load on vtune, 0.30 pF at design: an estimate from the
*   oscillator's pfet_01v8 varactors plus the 30 fF wire load of vtune in
*   pll_analog. It is part of C3: the drawn C3 is C3 total - 0.30 pF.
*   The oscillator as built (analog/vco.spice: accumulation-mode pfet_01v8
*   varactors, 14 units of W = 2.5 um, L = 1 um a side, source and drain on
*   a node of their own tied to vtune through 20.9 kohm) loads vtune with
*   0.391 / 0.370 / 0.407 pF at typical / slow / fast, wire included (the
*   characteriser's c_load, `signoff sim signoff/slorq.toml model --corner
*   X --schematic`): above the 0.30 pF of the design, which the model and
*   the loop take as measured.
*   A load from 0.15 to 0.45 pF moves the typical margin from 62.5 to 59.0
*   deg and the bandwidth from 2.46 to 2.53 MHz (model).
* - Revised for the oscillator's present load. Its varactors, redrawn to
*   hold their oxide within its rating over vtune 0 V to vdd (more units,
*   less coupling each; analog/vco.spice), load vtune with 0.609 / 0.581
*   pF at typical / slow (the characteriser's c_load, `signoff sim
*   signoff/slorq.toml model --corner X`), against 0.391 / 0.370 pF. With
*   the drawn C3 at 0.424 pF (14.35 um square) and R3 at 9.26 kohm (39 um),
*   C3 total rose from 0.815 to 1.033 pF, the third pole fell and b = 1 +
*   C1/(C2 + C3) with it, and the model's worst phase margin over the
*   bands fell to 51.2 deg (typical) and 50.9 deg (slow) against the 50 deg
*   row. So the drawn C3 is cut to a 10 um square (0.209 pF), which puts C3
*   total back at 0.82 pF at typical, and R3 to 0.85 of its length (33.15
*   um), which moves the third pole up against the larger share of the
*   load: on the same model bench parameters with these values
*   (model/bands.py over every band, the register table's codes), worst
*   margin 54.4 deg (typical) and 54.5 deg (slow), bandwidth 2.26 to 3.27
*   MHz (typical) and 1.56 to 3.02 MHz (slow). The varactor is now about
*   three quarters of C3 total, so the third pole moves with vtune as its
*   load does; the model takes the load against vtune as measured
*   (lf.c_load_vtune_v, lf.c_load_vt_f). The original design's figures
*   above are kept as its record.
* - Revised for the drawn oscillator. Its extraction (signoff/slorq.toml
*   simulates it) puts its varactors' n-well junction to the substrate
*   (about 0.15 pF) and its larger varactors on vtune: the characteriser's
*   c_load reads 0.961 / 0.928 / 0.995 pF at 0.9 V (typical / slow / fast;
*   1.32 pF at 0.3 V, typical), against 0.609 / 0.581 pF before, and the
*   oscillator's gain at 4.0 GHz rose to 70 to 85 MHz/V. With the filter
*   above (R3 33.15 um, C3 10 um, C2 18.8 um) the model bench on that
*   oscillator read a worst margin of 49.1 / 47.7 / 49.3 deg (`signoff sim
*   signoff/slorq.toml model --corner X`, the old pump table), under the
*   50 deg row. With C3 total now mostly the varactor, the third pole
*   R3 (C3 + load) sat near 17 MHz, and b = 1 + C1 / (C2 + C3 + load)
*   had fallen to about 14. So R3 is cut to 12 um (the pole near 45 MHz),
*   the drawn C3 to a 5 um square (it stays, so that the filter's bench
*   still sees the R3-C3 section), and C2 to a 16 um square (b up with
*   the smaller C2). On the three model runs' parameters with these
*   elements (their R and C scaled by length and area) and the pump table
*   chosen anew from typical's, the model gives a worst margin of 56.7 /
*   57.0 / 55.2 deg and bandwidths of 2.27 to 3.17 / 1.64 to 3.09 / 2.52
*   to 3.13 MHz (model/bands.py over every band: an estimate before the
*   rerun; R3 15 um with no C3 gave 55.3 / 55.3 / 54.1, R3 20 um with a
*   5 um C3 54.0 / 53.9 / 52.9). |Zf| at fref rises from about 170 to
*   about 420 ohm with the load (model/loop.py, zf), against reference
*   spurs 35 dB or more under the rows. The values below are the filter's
*   now.
*
* Values the kit gives at typical (benches/lf.sp, AC analysis, `signoff
* sim signoff/slorq.toml lf --corner X`, run at each corner on these
* values; slow / fast in brackets):
*   R1 = 13.96 kohm (16.29 / 11.66)   res_high_po_1p41, l = 59.4 um
*   C1 = 27.28 pF   (30.60 / 24.12)   15 x cap_mim_m3_1 30 x 30 um
*   C2 = 0.527 pF   (0.595 / 0.463)   cap_mim_m3_1 16 x 16 um
*   R3 = 3.04 kohm  (3.54 / 2.55)     res_high_po_1p41, l = 12 um
*   C3 = 0.054 pF   (0.063 / 0.046)   cap_mim_m3_1 5 x 5 um
*   zero 0.418 MHz, poles 20.0 and 1069 MHz (unloaded output; the third
*   pole is set by the varactors' load, about 45 MHz with it);
*   |Zf| unloaded at 125 / 250 / 375 MHz: 2144 / 1061 / 687 ohm.
* The lines below, down to the area, are the original design's (R3 9.26
* kohm, C3 0.424 pF: poles 9.35 and 71.0 MHz unloaded), not rerun:
*   |Zf| unloaded at 125 / 250 / 375 MHz: 494 / 137 / 62 ohm;
*   with the 0.30 pF load: 303 / 81 / 37 ohm (model/loop.py, zf).
* Loop at typical with these values and the 0.30 pF load (model/loop.py):
*   bandwidth 2.50 MHz, crossover 1.59 MHz, phase margin 60.8 deg,
*   settling (2 %) 0.99 us, overshoot 18.1 % after a 0.1 UI phase step.
*   benches/loop_behav.sp (loop on behavioural blocks, this filter):
*   settling 0.989 us, overshoot 18.1 %, locked.
* Spur (the specification's estimate I(n fref) |Zf| KVCO / (2 n fref)):
*   -40 dBc is reached with a pump harmonic of 69 uA at fref (n = 1);
*   a 1 uA harmonic gives -77 dBc (n = 1), -94 (n = 2), -105 dBc (n = 3).
* Area: capacitors 13781 um2 (C1 13500 um2 of capm in a 5 x 3 array of
*   30 um squares at 0.84 um spacing, about 151 x 92 um; C2 256 um2, C3
*   25 um2; the first C3 206 um2, the last 100 um2); resistors about
*   100 um2 (arithmetic on the sizes).
* R1 is the main noise source of the filter: 15 nV/rtHz at 27 C.
.subckt lf in out vss
XR1 in n1 vss sky130_fd_pr__res_high_po_1p41 l=59.4 mult=1
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=15 m=15
XC2 in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1
XR3 in out vss sky130_fd_pr__res_high_po_1p41 l=12 mult=1
XC3 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
.ends lf
