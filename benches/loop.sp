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
* oscillator's varactor bias nodes, which the tank's swing moves away from
* their DC values with a time constant of about 100 ns, start at the values
* they settle to in oscillation at vt0 (a settling run of the oscillator
* with its tank load, benches/loop_spur.sp, mode 1). The tank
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
*   lock voltage. (The divider's first period after its release is 7 of its
*   1.0 GHz input cycles, not 8: its last stages fire at the release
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
* Reference: fref from the preset, 100 ps edges, through 200 ohm (an on-chip
* reference buffer's output impedance).

.param tref={1/fref}
.param trise=100p

Vdd vdd 0 {vdd}

* reference source: a first edge at tref0 (one pulse, high for tw0), then
* the steady train from tref1 (both set by loop.py; in the first run both
* lie after the run's end)
Vref0 refsrc ref0 pulse(0 {vdd} {tref0} {trise} {trise} {tw0-trise} {1})
Vref ref0 0 pulse(0 {vdd} {tref1} {trise} {trise} {tref/2-trise} {tref})
Rref refsrc ref 200

* control levels through 1 kohm (a logic output's impedance, roughly)
Vb0 b0s 0 {vdd*band_b0}
Vb1 b1s 0 {vdd*band_b1}
Vb2 b2s 0 {vdd*band_b2}
Vb3 b3s 0 {vdd*band_b3}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Vi0 i0s 0 {vdd*icp_b0}
Vi1 i1s 0 {vdd*icp_b1}
Vi2 i2s 0 {vdd*icp_b2}
Vi3 i3s 0 {vdd*icp_b3}
Ri0 i0s icp0 1k
Ri1 i1s icp1 1k
Ri2 i2s icp2 1k
Ri3 i3s icp3 1k
Vcal cals 0 0
Rcal cals cal_hold 1k
Ven ens 0 {vdd}
Renb ens en_bias 1k
Renv ens en_vco 1k
Vencp encps 0 {vdd*en_cp_on}
Renc encps en_cp 1k
* divider reset (active low) released at trel, with a 100 ps edge
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+trise} {vdd})
Rrst rsts rst_div 1k

xpll ref fb lock_smp ph_i ph_q ph_ib ph_qb band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 cal_hold en_bias en_vco en_cp rst_div vtune vdd 0 pll_analog

* 150 fF of clock spine on each phase (the level above's load)
c_spine_i ph_i 0 150f
c_spine_q ph_q 0 150f
c_spine_ib ph_ib 0 150f
c_spine_qb ph_qb 0 150f
* the logic's inputs: a synchroniser flop's pin each
c_in_lock lock_smp 0 5f
c_in_fb fb 0 5f

* Tolerances: reltol 1e-3 (the default), abstol 100 pA and vntol 10 uV (well
* under the pump's 25 uA LSB and the tuning resolution that matters). Device
* bypass is off: with it on (a transistor whose terminal voltages moved less
* than the tolerances is not re-evaluated) the varactors' charge under the
* tank's swing was not conserved, and the oscillator's tuning input took a
* false DC current of 1 to 5 uA, which the loop paid for with 60 to 120 ps
* of static phase error; it saved about a tenth of the closed loop's time
* (docs/failures/loop-static-phase-error-tuning-draw.md, loop-run-time.md).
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
save v(xpll.icp) v(xpll.xlf.n1)
save @c.xpll.xlf.xc2.c1[i] @r.xpll.xlf.xr1.x0.rhead[i] @c.xpll.xlf.xr1.x0.xc0.c0[i]
save @r.xpll.xlf.xr3.x0.rhead[i] @c.xpll.xlf.xr3.x0.xc0.c0[i] @c.xpll.c_wire_icp[i]
save @r.xpll.xlf.xr3.x0.rbody[i] @c.xpll.xlf.xc3.c1[i] @c.xpll.xlf.xr3.x0.xc1.c0[i] @c.xpll.c_wire_vtune[i]
* The closed-loop run ends early if vtune leaves the oscillator's tuning
* range (0.4 to 1.4 V) by more than 0.1 V: out there the loop cannot be in
* lock. loop.py reads the record's last time and prints locked = 0. The
* first run has the pump disabled and never stops on vtune.
if closed > 0
  stop when v(vtune) > $&vt_stop_hi
  stop when v(vtune) < $&vt_stop_lo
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
wrdata loop.txt v(ref) v(fb) osc v(vtune) isup v(lock_smp) icp ivco v(xpll.icp) v(xpll.xlf.n1)
.endc
.end
