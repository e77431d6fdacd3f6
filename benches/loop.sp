Slorq closed loop on transistors: a phase step of a tenth of a reference period from the lock voltage
* The deck that benches/loop.py completes: it puts the corner's models, the
* leaf blocks (signoff's netlist) and analog/pll_analog.spice after this title
* line, and sets the preset: .param lines band_b0..3, icp_b0..3 (the codes),
* vt0 (the lock voltage), fref, trel (divider release), tref0 and tw0 (the
* reference's first rising edge and how long it stays high), tref1 (the
* steady train's first edge) and en_cp_on; .csparam tstep, tstop, closed,
* vt_stop_lo, vt_stop_hi and tprobe; .ic lines (vtune, every node of the loop
* filter and the pump's output at vt0, the oscillator's slow bias nodes at
* their settled values, the tank's start, the PFD's state). Everything below is the bench: supplies, the reference through a
* real source impedance, the control levels through resistors, the phase
* buffers' spine loads, and the run.
*
* Start at lock with a pure phase step. The operating point has every bias
* at its DC value (the bias block, the pump's mirrors, the dividers' tails)
* with the pump enabled, and vtune with every filter node at vt0. The
* oscillator's slow bias nodes, which the tank's swing moves away from their
* DC values, start at the values they settle to in oscillation at vt0 (a
* 200 ns settling run of the oscillator with its tank load and the same
* supply network, benches/loop_spur.sp, mode 1). After the oscillator is
* enabled its frequency settles to 0.1 % in 6 to 8 ns and to 0.01 % in 100
* to 117 ns over the corners (the osc bench's settle_en_* figures of the
* last whole run; the varactor gates' own time constant is 4 to 8 ns since
* docs/failures/vco-varactor-bias-settling.md, vtune behind R3 about 8 ns,
* the bias block's shared gate line about 40 ns). The tank
* starts from a 0.2 V imbalance and is at full swing within a few ns; the
* divider (div8_tspc, held by rst_div) is released at trel. loop.py runs
* this deck three ways:
* - closed = 0, the first run: the pump disabled (en_cp low: its output is
*   left undriven, so vtune stays near vt0 whatever the PFD does), no
*   reference edge in the run, and no stop on vtune. It measures the
*   feedback's first two rising edges after the release.
* - closed = 1, the closed loop: the pump enabled from t = 0 (biased at the
*   operating point), the reference's first edge a tenth of a period (T/10)
*   after the feedback's first edge, its second T/10 after the feedback's
*   second, and the steady train (period T) from there. Every edge pair from
*   the first on then sees the same phase error, the feedback T/10 ahead,
*   until the loop moves: a pure phase step at the first edge pair, from the
*   lock voltage. (The divider's first period after its release can be
*   short: its last two stages leave their reset with their clocks high
*   (docs/failures/loop-divider-first-period.md). The reference's first
*   period follows it, so that the first pair sees the step too and no
*   pair before the step pumps.)
* - the probe (closed = 1, tprobe > 0): the closed-loop deck, pump enabled,
*   with the whole run's stop time and the reference's first edge after
*   tprobe, ended at tprobe by a stop: the feedback's first edge as the
*   closed loop gives it. The CML dividers' start after the release is a
*   race over one tank cycle that the pump's enable and the stop time can
*   turn (docs/failures/loop-divider-start-differs.md), so the closed loop's
*   reference is placed from the probe's first edge, not the first run's.
* The PFD's two dynamic state nodes (bu, bd; high = that flop clear) are
* preset clear by loop.py: with ref and fb low at the operating point they
* are otherwise undefined (docs/failures/loop-pfd-initial-state.md). So are
* the divider's stages' dynamic nodes (y) while its reset holds their
* outputs: loop.py presets them discharged, so that the divider leaves its
* reset the same way in every run (loop.py checks that the closed loop's
* first feedback edge is the probe's within 20 ps).
* No logic acts in this run: the band code and the pump code are levels.
*
* Supply, as a user's board and package feed the IP: the board's 1.8 V plane
* (Vdd, from node 0, the board's ground plane; both ideal: the board's own
* decoupling) to the IP's four pins, VDD, VSS, VDDA and VSSA
* (analog/pll_analog.spice: the oscillator's pair and the rest), each
* through one bond wire of about 1 mm: lbond = 1 nH (the usual 1 nH/mm of a
* wire bond) in series with rbond = 50 mohm (25 um gold, 2.44e-8 ohm m over
* 4.9e-10 m2, for 1 mm); loop.py writes both values. The die's back (the
* substrate, port sub) sits on the package's exposed pad, soldered to the
* board's ground: rpaddle = 10 ohm, the vertical resistance of a 250 um
* substrate of 10 ohm cm under a die of about 1.5 x 1.5 mm (the attach's
* own is less). Without any path of the die to the board but the four
* wires, the chip's common level had no DC-defined start: the operating
* point's .ic holds inject about 2.7 mA that the wires cannot drop at once,
* and the first step threw every node -13 V against node 0 (its stop on
* vtune then ended the probe at 50 fs), with a 20 ns tail of about 10 mV
* (docs/failures/loop-supply-floating-start.md). The IP's own decoupling
* and its supply wiring are in analog/pll_analog.spice (pll_supply). Each pair's loop inductance (2 nH, its two wires) against
* its decoupling, the impedance the pads see (the network alone, computed
* from its element values at typical; the load's own conductance adds
* damping): vdd/vss 101.8 pF, resonance 353 MHz (2.8 fref), sqrt(L/C)
* 4.4 ohm; the damped bank's peak is 9.0 ohm at 397 MHz with a Q of 1.2
* (half-power width), and 1.8 / 5.0 / 8.9 / 7.8 ohm at 1 to 4 fref; the
* same capacitance undamped (0.2 ohm) would peak at 66 ohm, Q 15.
* vdda/vssa 40.0 pF, resonance 563 MHz (4.5 fref), sqrt(L/C) 7.1 ohm;
* peak 14.2 ohm at 621 MHz, Q 1.25, and 1.7 / 3.8 / 7.2 / 11.9 ohm at 1 to
* 4 fref; undamped (0.3 ohm) it would peak at 125 ohm, Q 18.
* The bench's sources and loads stand for things on the chip (a reference
* buffer, the logic's outputs, the clock spine, the logic's inputs): they are
* held against the chip's VSS pad (vssp), and their supply is not the IP's,
* so it is not drawn from the VDD pin.
* What the record reads: isup is the board source's current (power_mw =
* -vdd x its mean: everything the IP draws through its pins); vtune_lf,
* vin_lf and n1_lf are the filter's nodes against the filter's own ground
* (xpll.vss_lf), which is what its capacitors hold and what the charge
* balance counts; v(vtune) against node 0 is kept as well (the stop on vtune
* below reads vt_lf, the same against the filter's ground). ref and fb are
* read against node 0, the PFD's inputs against its own ground: the two
* differ by the chip's ground bounce at the edges, which the record does
* not hold (across the VDD / VSS pads the supply moved 27 mV peak to peak
* over the final 32 periods at typical). vsup_osc and vsup_dig are the
* supply across the oscillator's core (vdd_vco - vss_vco) and across the
* VDD / VSS pads.
* Last run (the whole sign-off run of 49b2a2a, `.ci/run` on a clean
* clone, typical; the pump's extraction, the other blocks' schematics; KLU):
* locked, power_mw 37.12, phase_error_ps 26.51, spur_fft_dbc -80.37,
* spur_phase_dbc -80.42, spur_dbc -91.01, settle_us 0.908, overshoot_pct
* 20.0; over the final 32 reference cycles of its record the supply across
* the oscillator's core 1.7978 V mean (10.3 mV peak to peak), across the
* VDD / VSS pads 1.7985 V (27.7 mV); the closed loop 282,823 points at 3.11
* iterations a point, 4.94 ms a point (the three loops side by side with
* the model and noise benches at nice 19). Earlier, with Sparse 1.3 (the
* sign-off run of 9a15b96): 13.28 ms a point on the design before
* (docs/failures/loop-run-time.md, attempt 8).
*
* Reference: fref from the preset, 100 ps edges (10 to 90 %), through 200 ohm
* (an on-chip reference buffer's output impedance). The steady train is a
* smooth source, vdd/2 (1 + tanh(ash sin(2 pi fref (t - tref1 - trise/2)))),
* ash = ln(9) / (2 pi fref trise), so that its 10 to 90 % edge takes trise
* and its edges' midpoints lie where a pulse source's from tref1 would; it
* is zero before tref1 - tref/4 (where it is already below 1e-20 V). A
* pulse source sets simulator breakpoints at its four corners each period,
* where ngspice cuts the step (2.5, 0.5, 1, 2, 4 ps, then 5 ps again); trap's
* phase error per step grows as the step's cube, so each cut advanced the
* simulated tank's phase by about 0.2 mrad: twice an edge, at both edges of
* the reference, a sawtooth of the tank's phase every 4 ns, which read as
* the largest line of both spectra, at 2 fref (docs/spur.md,
* docs/failures/loop-spur-breakpoint-steps.md). The smooth source sets no
* breakpoint. The first edge (Vref0, one pulse, before the train) keeps its
* four breakpoints: they fall once, at the step.

.param tref={1/fref}
.param trise=100p
.param ash={2.1972245773362196/(2*3.141592653589793*fref*trise)}
.param tgate={tref1-tref/4}

* the board's plane and the bond wires (lbond, rbond from loop.py)
Vdd vbrd 0 {vdd}
Rbw_vdd vbrd nbw_vdd {rbond}
Lbw_vdd nbw_vdd vddp {lbond}
Rbw_vss 0 nbw_vss {rbond}
Lbw_vss nbw_vss vssp {lbond}
Rbw_vdda vbrd nbw_vdda {rbond}
Lbw_vdda nbw_vdda vddap {lbond}
Rbw_vssa 0 nbw_vssa {rbond}
Lbw_vssa nbw_vssa vssap {lbond}

* reference source: a first edge at tref0 (one pulse, high for tw0), then
* the steady train from tref1 (both set by loop.py; in the first run both
* lie after the run's end)
Vref0 refsrc ref0 pulse(0 {vdd} {tref0} {trise} {trise} {tw0-trise} {1})
Bref ref0 vssp v = (time > tgate) ? vdd/2*(1+tanh(ash*sin(2*3.141592653589793*fref*(time-tref1-trise/2)))) : 0
Rref refsrc ref 200

* control levels through 1 kohm (a logic output's impedance, roughly)
Vb0 b0s vssp {vdd*band_b0}
Vb1 b1s vssp {vdd*band_b1}
Vb2 b2s vssp {vdd*band_b2}
Vb3 b3s vssp {vdd*band_b3}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Vi0 i0s vssp {vdd*icp_b0}
Vi1 i1s vssp {vdd*icp_b1}
Vi2 i2s vssp {vdd*icp_b2}
Vi3 i3s vssp {vdd*icp_b3}
Ri0 i0s icp0 1k
Ri1 i1s icp1 1k
Ri2 i2s icp2 1k
Ri3 i3s icp3 1k
Vcal cals vssp 0
Rcal cals cal_hold 1k
Ven ens vssp {vdd}
Renb ens en_bias 1k
Renv ens en_vco 1k
Vencp encps vssp {vdd*en_cp_on}
Renc encps en_cp 1k
* divider reset (active low) released at trel, with a 100 ps edge
Vrst rsts vssp pwl(0 0 {trel} 0 {trel+trise} {vdd})
Rrst rsts rst_div 1k

xpll ref fb lock_smp ph_i ph_q ph_ib ph_qb band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 cal_hold en_bias en_vco en_cp rst_div vtune vddp vssp vddap vssap xsub pll_analog
* the die's back to the board's ground through the exposed pad
Rpaddle xsub 0 {rpaddle}
* vtune against the filter's ground, as a node (for the stop below)
Evt_lf vt_lf 0 vtune xpll.vss_lf 1

* 150 fF of clock spine on each phase (the level above's load)
c_spine_i ph_i vssp 150f
c_spine_q ph_q vssp 150f
c_spine_ib ph_ib vssp 150f
c_spine_qb ph_qb vssp 150f
* the logic's inputs: a synchroniser flop's pin each
c_in_lock lock_smp vssp 5f
c_in_fb fb vssp 5f

* Tolerances: reltol 1e-3 (the default), abstol 100 pA and vntol 10 uV (well
* under the pump's 25 uA LSB and the tuning resolution that matters). Device
* bypass is off: with it on (a transistor whose terminal voltages moved less
* than the tolerances is not re-evaluated) the varactors' charge under the
* tank's swing was not conserved, and the oscillator's tuning input took a
* false DC current of 1 to 5 uA, which the loop paid for with 60 to 120 ps
* of static phase error; it saved about a tenth of the closed loop's time
* (docs/failures/loop-static-phase-error-tuning-draw.md, loop-run-time.md).
* Matrix solver: KLU, not Sparse 1.3. With the pump's extraction (681 of
* the matrix's equations) and the supply network, Sparse's factorisation
* took 31 % of the closed loop's analysis time (the typical deck's first 30
* ns: 26.9 s factor of 87.4 s, 18,711 iterations) and KLU's 12.1 s of 74.2 s;
* from 30 to 60 ns, with the same 18,845 iterations in both, Sparse took
* 65 s and KLU 36 s (the two runs side by side; their records within 1.6 mV
* of each other on the tank over the first 30 ns). KLU is not used where a
* deck runs .noise, which it breaks (benches/noise_*.sp keep Sparse).
.options klu
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 itl4=50 bypass=0

.control
set num_threads=1
* Saved: the PFD's inputs, the tank, the supply current, lock_smp, the loop
* filter's three nodes (its input = the pump's output, n1, vtune), and the
* currents of every element on the filter's input net, each positive out of
* that net into the element: C2, the head resistor (rhead) and the input-end
* parasitic (xc0) of R1 and of R3 (the kit's res_high_po is rhead, rbody and
* a poly-to-substrate capacitor at each end), and the icp wire. Their sum is
* the pump's output current, icp (for the charge balance, the pump's gain
* and the spur formula). Also the current into the oscillator's tuning
* input, ivco: R3's current less that of the capacitors on vtune (C3, R3's
* output-end parasitic, the vtune wire). The varactors draw a DC current in
* oscillation (1 to 5 uA in the first runs), which the pump supplies through
* R3 and which no capacitor of the filter keeps: the charge balance counts
* it (docs/failures/loop-pump-probe-balance.md).
save v(ref) v(fb) v(xpll.tp) v(xpll.tn) v(vtune) i(vdd) v(lock_smp)
save v(vt_lf) v(xpll.icp) v(xpll.xlf.n1) v(xpll.vss_lf) v(xpll.vdd_vco) v(xpll.vss_vco) v(vddp) v(vssp)
save @c.xpll.xlf.xc2.c1[i] @r.xpll.xlf.xr1.x0.rhead[i] @c.xpll.xlf.xr1.x0.xc0.c0[i]
save @r.xpll.xlf.xr3.x0.rhead[i] @c.xpll.xlf.xr3.x0.xc0.c0[i] @c.xpll.c_wire_icp[i]
save @r.xpll.xlf.xr3.x0.rbody[i] @c.xpll.xlf.xc3.c1[i] @c.xpll.xlf.xr3.x0.xc1.c0[i] @c.xpll.c_wire_vtune[i]
* The closed-loop run ends early if vtune leaves the oscillator's tuning
* range (0.4 to 1.4 V) by more than 0.1 V: out there the loop cannot be in
* lock. loop.py reads the record's last time and prints locked = 0. The
* first run has the pump disabled and never stops on vtune.
if closed > 0
  stop when v(vt_lf) > $&vt_stop_hi
  stop when v(vt_lf) < $&vt_stop_lo
end
* The probe (tprobe > 0): the closed-loop deck with the whole run's stop
* time, ended once the feedback's first edges have come (loop.py places the
* reference after that): its start is the closed loop's own
if tprobe > 0
  stop when time > $&tprobe
end
tran $&tstep $&tstop 0 $&tstep
rusage totiter traniter tranpoints trantime loadtime
let osc = v(xpll.tp) - v(xpll.tn)
let isup = i(vdd)
let icp = @c.xpll.xlf.xc2.c1[i] + @r.xpll.xlf.xr1.x0.rhead[i] + @c.xpll.xlf.xr1.x0.xc0.c0[i] + @r.xpll.xlf.xr3.x0.rhead[i] + @c.xpll.xlf.xr3.x0.xc0.c0[i] + @c.xpll.c_wire_icp[i]
let ivco = @r.xpll.xlf.xr3.x0.rbody[i] - @c.xpll.xlf.xc3.c1[i] - @c.xpll.xlf.xr3.x0.xc1.c0[i] - @c.xpll.c_wire_vtune[i]
let vtune_lf = v(vtune) - v(xpll.vss_lf)
let vin_lf = v(xpll.icp) - v(xpll.vss_lf)
let n1_lf = v(xpll.xlf.n1) - v(xpll.vss_lf)
let vsup_osc = v(xpll.vdd_vco) - v(xpll.vss_vco)
let vsup_dig = v(vddp) - v(vssp)
* the filter's capacitances (the kit's values at this corner, multipliers
* included), for the charge balance: on the input net, on n1, on vtune
let cap_in = @c.xpll.xlf.xc2.c1[capacitance] + @c.xpll.xlf.xr1.x0.xc0.c0[capacitance] + @c.xpll.xlf.xr3.x0.xc0.c0[capacitance] + @c.xpll.c_wire_icp[capacitance]
let cap_n1 = @c.xpll.xlf.xc1.c1[capacitance] + @c.xpll.xlf.xr1.x0.xc1.c0[capacitance]
let cap_out = @c.xpll.xlf.xc3.c1[capacitance] + @c.xpll.xlf.xr3.x0.xc1.c0[capacitance] + @c.xpll.c_wire_vtune[capacitance]
echo "loopcap cap_in_f $&cap_in"
echo "loopcap cap_n1_f $&cap_n1"
echo "loopcap cap_out_f $&cap_out"
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) osc v(vtune) isup v(lock_smp) icp ivco vtune_lf vin_lf n1_lf vsup_osc vsup_dig
.endc
.end
