Slorq closed loop on transistors: lock from a preset band and vtune with a phase error
* The deck that benches/loop.py completes: it puts the corner's models, the
* leaf blocks (signoff's netlist) and analog/pll_analog.spice after this title
* line, and sets the preset (.param lines band_b0..3, icp_b0..3, vt0, trel,
* tref0; .csparam tstep, tstop, vt_stop_lo and vt_stop_hi; .ic lines)
* for the corner it runs. Everything below is the bench: supplies, the
* reference through a real source impedance, the control levels through
* resistors, the phase buffers' spine loads, and the run.
*
* Reference: 125 MHz, 100 ps edges, through 200 ohm (an on-chip reference
* buffer's output impedance). The divider's first period after its reset is
* released can be short (7 of its 1.0 GHz input cycles instead of 8, by the
* CML dividers' phase at the release; docs/failures/loop-divider-first-
* period.md), so the phase error is set on its steady sequence: loop.py
* measures the release-to-second-edge delay in a short first run of this
* same deck at the same corner, and puts the reference's second edge a
* tenth of a reference period (0.8 ns) after that feedback edge. The
* feedback leads, and the loop starts from that phase error with the
* oscillator at its preset frequency. The first pair of edges, one period
* earlier, sees a phase error of 7.2 ns less the first period: +0.2 ns
* (a UP pulse) for a short period, -0.8 ns for a full one.
* The pump is enabled from the start: after its enable rises it needs about
* 50 to 100 ns to bias (its gate lines share their charge with the 20 uA
* reference diode), so gating it here would start the loop from a pump that
* is not yet a pump (docs/failures/loop-pump-enable-bias.md). Instead the
* PFD's two dynamic state nodes (bu, bd: high means that flop is clear) are
* preset clear by loop.py, as vtune is preset; with ref and fb low at the
* operating point they are otherwise undefined, and one flop set at the
* start drove the pump for the whole first 26 ns
* (docs/failures/loop-pfd-initial-state.md).
* No logic acts in this run: the band code and the pump code are levels.

.param fref=125e6
.param tref={1/fref}
.param trise=100p

Vdd vdd 0 {vdd}

* reference source: first rising edge at tref0 (set by loop.py)
Vref refsrc 0 pulse(0 {vdd} {tref0} {trise} {trise} {tref/2-trise} {tref})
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
Renc ens en_cp 1k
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
* under the pump's 25 uA LSB and the tuning resolution that matters), and
* device bypass, which skips the re-evaluation of a transistor whose terminal
* voltages moved less than the tolerances: 1.6 times less load time on this
* deck, with the same accepted time points.
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 itl4=50 bypass=1

.control
set num_threads=1
* Saved: the PFD's inputs, the tank, vtune, the supply current, lock_smp,
* and the currents of the elements at the loop filter's input node (its C2,
* the head of R1 and of R3 with their end parasitics, the icp wire): their
* sum is the pump's output current, icp, for the spur formula.
save v(ref) v(fb) v(xpll.tp) v(xpll.tn) v(vtune) i(vdd) v(lock_smp)
save @c.xpll.xlf.xc2.c1[i] @r.xpll.xlf.xr1.x0.rhead[i] @c.xpll.xlf.xr1.x0.xc0.c0[i]
save @r.xpll.xlf.xr3.x0.rhead[i] @c.xpll.xlf.xr3.x0.xc0.c0[i] @c.xpll.c_wire_icp[i]
* The run ends early if vtune leaves the oscillator's tuning range (0.4 to
* 1.4 V, the range of the oscillator bench, within which the pump's currents
* stay within 10% of their mid-range value) by more than 0.1 V: out there the
* loop cannot be in lock, and the rest of the run would only hold vtune at a
* rail. loop.py reads the record's last time and prints locked = 0.
stop when v(vtune) > $&vt_stop_hi
stop when v(vtune) < $&vt_stop_lo
tran $&tstep $&tstop 0 $&tstep
let osc = v(xpll.tp) - v(xpll.tn)
let isup = i(vdd)
let icp = @c.xpll.xlf.xc2.c1[i] + @r.xpll.xlf.xr1.x0.rhead[i] + @c.xpll.xlf.xr1.x0.xc0.c0[i] + @r.xpll.xlf.xr3.x0.rhead[i] + @c.xpll.xlf.xr3.x0.xc0.c0[i] + @c.xpll.c_wire_icp[i]
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) osc v(vtune) isup v(lock_smp) icp
.endc
.end
