char_cp_gain: the pump's gain on a moving output (charge per cycle against a small phase error) and its output capacitance (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that
* signoff names: it puts the corner's models ($SIGNOFF_HEADER) and the leaf
* blocks ($SIGNOFF_NETLIST) after this title line, and sets the points
* (the two `compose` lines below) and the load on vtune (.param c_var).
*
* Why: a pump's DC current (benches/char_cp.sp) is not its gain in the loop.
* With the output moving during a pulse, the switched node that follows the
* output (the legs' common node on the side that is on) takes its share of
* the pulse's charge, and gives it back to the dump follower, not to the
* filter, after the pulse (docs/failures/cp-long-pulse-charge-sharing.md).
* The loop model takes this deck's gain in place of the DC current.
*
* Circuit (as benches/cp_pulse.sp): the bias block at the same corner into
* the pump's iref with its wire estimate, its other outputs into diode
* loads; the PFD (analog/pfd.spice) driven by a reference and a feedback
* clock through 200 ohm and their wire estimates; the pump (analog/cp.spice,
* enabled, cal_hold low) into the loop filter (analog/lf.spice) through the
* 0 V probe Vprobe, the wire estimates of the pump's output and of vtune,
* and c_var on vtune standing for the oscillator's load (the characteriser
* gives the load it measured with benches/char_vtune.sp).
* One element more than the loop: the bleed Rbl (2 kohm) from the pump's
* output net to the preset voltage. Without it the output drifts under a
* held error (the filter's input node settles behind R1 with some 25 ns,
* and C1 ramps), and the probe's charge per cycle then carries the charge
* into the pump's own output capacitance, C_out x (the output's change over
* the cycle): on a held +-100 ps error (development runs, code 15 and 8,
* 0.9 V, typical, extracted pump) the probe's charge rose over ten cycles by
* 3.6 fC of 33 (code 15), and was constant within 1 to 2 % from the second
* cycle on once 0.33 pF x that change was added back. With the bleed the
* output comes back to the preset within each cycle (2 kohm against about
* 1 pF, 2 ns), so the output's change over a cycle is nil, and the probe's
* charge per cycle is what the pump delivers into its output net, C_out
* included; during a pulse the output still moves as in the loop (the bleed
* takes about 3 % of the pulse's current, which the probe counts too). The
* output capacitance goes to the loop model as a filter element (with C2),
* measured here by an AC analysis of the idle pump.
*
* Runs, for each point i (a pump code and a preset voltage vpre, from the
* two compose lines):
*  - AC (50 MHz) at the operating point with the switch lines forced idle
*    (up and dn low, upb and dnb high, through the 1 ohm switches Sup..Sdnb,
*    closed only here) and the filter held at vpre (switch Spre): the
*    pump's output capacitance C_out = -Im(i(Vprobe) / v(cpo)) / (2 pi f)
*    (the current that the pump's output draws from an AC voltage on it);
*  - a transient from the operating point (every filter node at vpre) of
*    six reference cycles at 125 MHz, the feedback's edge delayed against
*    the reference's by 0, 0, +e, +e, -e, -e in cycles 0 to 5 (e = ge,
*    100 ps: a small error, as in lock; e > 0: the reference leads, UP
*    wider); q_k = the charge through Vprobe from 1 ns before the k-th
*    reference edge to 7 ns after it (the output is back within about 1 mV
*    of the preset by then). The first cycle of each error is left out: it
*    differs from the cycles after it by 4 to 8 % (the pump's nodes
*    recover over about a cycle), the second is within 0.6 % (UP) and
*    1.4 % (DN) of the sixth (development runs, code 15 and 8, 1.15 V,
*    typical); so q0 = q_1, qp = q_3, qm = q_5. trap, maximum step 5 ps (as
*    the loop deck; 10 ps moved the gain by 0.3 to 1.5 %).
* The characteriser takes UP's gain as (qp - q0) / e and DN's as
* (q0 - qm) / e.
* Prints, for each point i (NN = 00, 01, ...): gain_code_iNN,
* gain_vpre_iNN_v, gain_q0_iNN_c, gain_qp_iNN_c, gain_qm_iNN_c (C),
* gain_cout_iNN_f (F), gain_dv_iNN_v (the largest change of the output
* over a measured cycle, V: the bleed's check; the characteriser holds
* C_out x dv to a share of the charge it measures), and gain_e_s,
* gain_points.
* Any measure that does not run stops the deck with an ERROR line before
* printing figures.

.param per=8n t0=1.1n ge=100p rbleed=2k
.param c_var=0.32p
.csparam ge_s={ge}

Vdd vdd 0 {vdd}

* ---- bias block (the loop's), and its unused outputs' diode loads ----
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_cp ib_cp 0 15f          $ 100 um: to the pump
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- reference, and the feedback with its per-cycle delays ----
Vr rs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rr rs ref 200
c_wire_ref ref 0 30f              $ 200 um: reference input to pfd and retime
* rising edge of cycle k at t0 + k per + d_k (d = 0, 0, ge, ge, -ge, -ge),
* 100 ps ramps, falling at t0 + k per + per/2
Vf fs 0 pwl(0 0
+ {t0} 0 {t0+100p} {vdd} {t0+per/2} {vdd} {t0+per/2+100p} 0
+ {t0+per} 0 {t0+per+100p} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+100p} 0
+ {t0+2*per+ge} 0 {t0+2*per+ge+100p} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+100p} 0
+ {t0+3*per+ge} 0 {t0+3*per+ge+100p} {vdd} {t0+3.5*per} {vdd} {t0+3.5*per+100p} 0
+ {t0+4*per-ge} 0 {t0+4*per-ge+100p} {vdd} {t0+4.5*per} {vdd} {t0+4.5*per+100p} 0
+ {t0+5*per-ge} 0 {t0+5*per-ge+100p} {vdd} {t0+5.5*per} {vdd} {t0+5.5*per+100p} 0)
Rf fs fb 200
c_wire_fb fb 0 30f                $ 200 um: div8_tspc to pfd

Xpfd ref fb up upb dn dnb updn vdd 0 pfd
c_wire_up up 0 7.5f               $ 50 um: pfd to cp, each switch line
c_wire_upb upb 0 7.5f
c_wire_dn dn 0 7.5f
c_wire_dnb dnb 0 7.5f
c_wire_updn updn 0 7.5f           $ 50 um: pfd to retime
Cret updn 0 5f                    $ the retiming flop's input (estimate)

* ---- pump into the loop filter; its code from the control section ----
Ven en_s 0 dc {vdd}
Ren en_s en_cp 1k
Vcal cal_s 0 dc 0
Rcal cal_s cal_hold 1k
Vb0 b0_s 0 dc 0
Rb0 b0_s icp0 1k
Vb1 b1_s 0 dc 0
Rb1 b1_s icp1 1k
Vb2 b2_s 0 dc 0
Rb2 b2_s icp2 1k
Vb3 b3_s 0 dc 0
Rb3 b3_s icp3 1k

Xcp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold ib_cp cpo en_cp vdd 0 cp
* the probe: current out of the pump into the filter (positive: sourced)
Vprobe cpo icp 0
c_wire_icp icp 0 15f              $ 100 um: cp output to lf
Xlf icp vtune 0 lf
c_wire_vtune vtune 0 30f          $ 200 um: lf to vco varactors
Cvar vtune 0 {c_var}              $ the oscillator's load on vtune
* the bleed to the preset (see the header)
Vbl pbl 0 dc 0.9
Rbl icp pbl {rbleed}

* ---- preset: the filter held at vpre at the operating point only ----
Vpre pre 0 dc 0.9 ac 0
Vpc pc 0 pwl(0 1 1p 0)
Spre icp pre pc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}

* ---- the switch lines forced idle for the AC analysis only ----
Vov ovc 0 dc 0
Vupf upf 0 dc 0
Vupbf upbf 0 dc {vdd}
Vdnf dnf 0 dc 0
Vdnbf dnbf 0 dc {vdd}
Sup up upf ovc 0 swpre
Supb upb upbf ovc 0 swpre
Sdn dn dnf ovc 0 swpre
Sdnb dnb dnbf ovc 0 swpre

* Matrix solver KLU: the extracted pump's matrix factors faster than with
* Sparse 1.3 (one point at typical: 38.2 against 57.6 s of transient
* analysis, the same 25,371 iterations, the same printed figures).
.options klu
.option method=trap

.control
set num_threads=1
set fail = 0
op
let vs = v(vdd)
set vsup = "$&vs"
setplot const
destroy all
* the points: a pump code and a preset voltage each (set by the
* characteriser), each list closed by a 0 that is no point (so that a single
* point still makes a vector: ngspice cannot index a one-entry vector)
compose gcode values 15 8 0
compose gvolt values 0.9 0.9 0
let np = length(gcode) - 1
* (one entry more than the points, for the same reason)
let qz = vector(np + 1)
let qp = vector(np + 1)
let qm = vector(np + 1)
let cout = vector(np + 1)
let dvm = vector(np + 1)
let i = 0
while i < np
  let c = const.gcode[i]
  let vp = const.gvolt[i]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  alter vb0 dc = $&b0*$vsup
  alter vb1 dc = $&b1*$vsup
  alter vb2 dc = $&b2*$vsup
  alter vb3 dc = $&b3*$vsup
  alter vpre dc = $&vp
  alter vbl dc = $&vp
  * the idle pump's output capacitance
  alter vov dc = 1
  alter @vpre[acmag] = 1
  ac lin 1 50e6 50e6
  let yo = i(vprobe) / v(cpo)
  let co = -imag(yo) / (2 * pi * 50e6)
  let const.cout[i] = co
  setplot const
  destroy all
  alter @vpre[acmag] = 0
  alter vov dc = 0
  * the charge per cycle at 0, +e and -e
  tran 1p 48.2n 0 5p
  let tl = time[length(time) - 1]
  if tl < 48.1e-9
    set fail = 1
  end
  let dmax = 0
  foreach k 1 3 5
    let ta = 1.1e-9 + $k * 8e-9 - 1e-9
    let tb = ta + 8e-9
    let qc = -1e30
    meas tran qc integ i(vprobe) from=$&ta to=$&tb >> meas.log
    if qc = -1e30
      set fail = 1
    end
    let va = -1e30
    let vb = -1e30
    meas tran va find v(cpo) at=$&ta >> meas.log
    meas tran vb find v(cpo) at=$&tb >> meas.log
    if va = -1e30
      set fail = 1
    end
    if vb = -1e30
      set fail = 1
    end
    if abs(vb - va) > dmax
      let dmax = abs(vb - va)
    end
    if $k = 1
      let const.qz[i] = qc
    end
    if $k = 3
      let const.qp[i] = qc
    end
    if $k = 5
      let const.qm[i] = qc
    end
  end
  let const.dvm[i] = dmax
  setplot const
  destroy all
  let i = i + 1
end
if $fail = 1
  echo "ERROR: char_cp_gain: a run or a measure did not complete; no figures printed"
  quit 1
end
let i = 0
while i < np
  if i < 10
    set ix = "0$&i"
  else
    set ix = "$&i"
  end
  let x = gcode[i]
  echo "gain_code_i{$ix} = $&x"
  let x = gvolt[i]
  echo "gain_vpre_i{$ix}_v = $&x"
  let x = qz[i]
  echo "gain_q0_i{$ix}_c = $&x"
  let x = qp[i]
  echo "gain_qp_i{$ix}_c = $&x"
  let x = qm[i]
  echo "gain_qm_i{$ix}_c = $&x"
  let x = cout[i]
  echo "gain_cout_i{$ix}_f = $&x"
  let x = dvm[i]
  echo "gain_dv_i{$ix}_v = $&x"
  let i = i + 1
end
echo "gain_e_s = $&ge_s"
echo "gain_points = $&np"
quit 0
.endc
.end
