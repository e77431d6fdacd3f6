Slorq closed loop on transistors: lock from a preset band and vtune with a phase error
* The deck that benches/loop.py completes: it puts the corner's models, the
* leaf blocks (signoff's netlist) and analog/pll_analog.spice after this title
* line, and sets the preset (.param lines band_code_*, vt0, and the stop time)
* for the corner it runs. Everything below is the bench: supplies, the
* reference through a real source impedance, the control levels through
* resistors, the phase buffers' spine loads, and the run.
*
* Reference: 125 MHz, 100 ps edges, through 200 ohm (an on-chip reference
* buffer's output impedance). Its first rising edge is placed a tenth of a
* reference period (0.8 ns) ahead of the first feedback edge that follows the
* divider's reset release, so the loop starts with that phase error.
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
tran $&tstep $&tstop 0 $&tstep
let osc = v(xpll.tp) - v(xpll.tn)
let isup = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) osc v(vtune) isup v(lock_smp)
.endc
.end
