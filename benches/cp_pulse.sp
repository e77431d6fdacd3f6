cp_pulse bench: the pump's charge per reference cycle against a held phase error, PFD into pump into loop filter
*
* Circuit (bench elements only; the blocks are signoff's netlist):
* - supply {vdd}; the bias block (analog/bias.spice, enabled through 1 kohm)
*   at the same corner, its 20 uA output into the pump's iref with that
*   line's 15 fF wire estimate, as in analog/pll_analog.spice; its other
*   outputs into diode loads sized as the receiving blocks' iref diodes (as
*   benches/char_cp.sp).
* - the PFD (analog/pfd.spice) driven by a reference and a feedback clock,
*   each a pulse source with 100 ps edges through 200 ohm and the 30 fF wire
*   estimate of its net; its four switch lines carry 7.5 fF each (50 um),
*   updn 7.5 fF of wire and 5 fF standing for the retiming flop's input.
* - the pump (analog/cp.spice) enabled at code 11 (icp0, icp1, icp3 high:
*   330 uA nominal at 30 uA a code, the current of band 7's lock at typical,
*   which was code 13 at the earlier 25 uA a code), cal_hold low, control
*   levels through 1 kohm; its output through the 0 V probe Vprobe into the
*   loop filter (analog/lf.spice) with the 15 fF wire estimate of the pump's
*   output net; vtune carries its 30 fF wire estimate and 0.32 pF standing
*   for the oscillator's varactors (the estimate of analog/lf.spice).
* - the code's DC currents, from the same pump: at two operating points its
*   four switch lines are forced (UP alone, then DN alone) by DC sources
*   through the switches Sup, Supb, Sdn, Sdnb (1 ohm, against the PFD's
*   output stages of some hundred ohm), its output held at the preset
*   voltage; the switches are open (1e15 ohm) in every transient.
* Preset: before each run the filter (every node) and the pump's output
* are held at vpre by the source Vpre through the switch Spre, closed only
* at the operating point (its control falls at 1 ps); the PFD's two dynamic
* nodes (bu, bd) are preset clear (.ic at vdd), as benches/loop.py does.
*
* Runs: for each preset vpre in 0.9, 0.6, 1.2 V (mid-range, and either side
* of it: the loop's lock voltages run from 0.74 V at slow to 1.28 V at
* fast) and each phase error e in 0, +100, -100, +300, -300, +800,
* -800 ps (e > 0: reference ahead, UP wider), the feedback is delayed by e
* against the reference at 125 MHz and held for 5 reference cycles (trap,
* max step 5 ps, 41 ns). q_k = the charge through Vprobe (into the filter)
* from 3.5 ns before the k-th reference edge (k = 0 .. 4) to 4.5 ns after
* it, echoed for k = 1 .. 4; q(e) = the mean of q_2, q_3 and q_4 (the
* first two cycles left out). The filter's C1 moves by about 10 mV a cycle
* at 800 ps (0.26 pC into 28 pF), but the pump's output node does not
* return between pulses (R1 with C2 and the pump's own output capacitance,
* about 20 ns): at +-800 ps it moves by 0.3 to 0.5 V over the run (echoed
* as out's lowest and highest voltage over the measured cycles); from 0.6
* and 1.2 V it leaves the tuning range of 0.4 to 1.4 V at -800 and +800 ps.
* The probe sits at the pump's terminal: the charge that the pump's own
* output capacitance (about 0.14 pF) takes while out drifts over a cycle
* (20 to 60 mV at +-300 to +-800 ps) is not counted, 2 to 3 % of q there.
* Figures (the 0.9 V preset unless said):
*   cp_i_up_dc_ua, cp_i_dn_dc_ua   the pump's UP-alone and DN-alone currents
*                   at vout = 0.9 V (magnitudes)
*   cp_q0_fc        q(0): the net charge a cycle in lock
*   cp_gain_ua_pNNN, cp_gain_ua_mNNN   (q(e) - q(0)) / e at e = +NNN and
*                   -NNN ps, in uA (fC/ps x 1000)
*   cp_gain_ratio_pNNN, cp_gain_ratio_mNNN   that gain over the code's DC
*                   current of the path the error turns on (UP for e > 0,
*                   DN for e < 0), each taken at the same preset
*   cp_gain_err_pct the worst |ratio - 1| x 100 over the six errors
*   cp_gain_err_all_pct   the same over the three presets
* Echoed: the DC currents at each preset, every run's per-cycle charges,
* q(e), gain and ratio at every preset, and out's lowest and highest voltage.
* Any measure that does not run stops the deck before printing figures.

.param per=8n t0=1.1n

Vdd vdd 0 {vdd}

* ---- bias block (loop's), and its unused outputs' diode loads ----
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

* ---- reference and feedback ----
Vr rs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rr rs ref 200
c_wire_ref ref 0 30f              $ 200 um: reference input to pfd and retime
Vf fs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rf fs fb 200
c_wire_fb fb 0 30f                $ 200 um: div8_tspc to pfd

Xpfd ref fb up upb dn dnb updn vdd 0 pfd
c_wire_up up 0 7.5f               $ 50 um: pfd to cp, each switch line
c_wire_upb upb 0 7.5f
c_wire_dn dn 0 7.5f
c_wire_dnb dnb 0 7.5f
c_wire_updn updn 0 7.5f           $ 50 um: pfd to retime
Cret updn 0 5f                    $ the retiming flop's input (estimate)

* ---- pump, code 11, into the loop filter ----
Ven en_s 0 dc {vdd}
Ren en_s en_cp 1k
Vcal cal_s 0 dc 0
Rcal cal_s cal_hold 1k
Vb0 b0_s 0 dc {vdd}
Rb0 b0_s icp0 1k
Vb1 b1_s 0 dc {vdd}
Rb1 b1_s icp1 1k
Vb2 b2_s 0 dc 0
Rb2 b2_s icp2 1k
Vb3 b3_s 0 dc {vdd}
Rb3 b3_s icp3 1k

Xcp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold ib_cp cpo en_cp vdd 0 cp
* the probe: current out of the pump into the filter (positive: sourced)
Vprobe cpo icp 0
c_wire_icp icp 0 15f              $ 100 um: cp output to lf
Xlf icp vtune 0 lf
c_wire_vtune vtune 0 30f          $ 200 um: lf to vco varactors
Cvar vtune 0 0.32p                $ the oscillator's varactors (estimate of analog/lf.spice)

* ---- preset: the filter held at vpre at the operating point only ----
Vpre pre 0 dc 0.9
Vpc pc 0 pwl(0 1 1p 0)
Spre icp pre pc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}

* ---- DC currents: the switch lines forced at the operating point only ----
Vov ovc 0 dc 0
Vupf upf 0 dc 0
Vupbf upbf 0 dc {vdd}
Vdnf dnf 0 dc 0
Vdnbf dnbf 0 dc {vdd}
Sup up upf ovc 0 swpre
Supb upb upbf ovc 0 swpre
Sdn dn dnf ovc 0 swpre
Sdnb dnb dnbf ovc 0 swpre

.option method=trap

.control
set num_threads=1
set fail = 0
op
let vs = v(vdd)
set vsup = "$&vs"
let pw = 4e-9 - 100e-12
set spw = "$&pw"
setplot const
destroy all
compose eps values 0 100 (-100) 300 (-300) 800 (-800)
compose vps values 0.9 0.6 1.2
* per preset: DC currents (uA), q(e) (fC), out's low and high (V)
let idcu = vector(3)
let idcd = vector(3)
let qs = vector(21)
let vlo = vector(21)
let vhi = vector(21)
foreach p 0 1 2
  let vp = const.vps[$p]
  alter vpre dc = $&vp
  * the pump's DC currents at vpre: UP alone (i(vprobe) > 0), then DN alone
  alter vov dc = 1
  alter vupf dc = $vsup
  alter vupbf dc = 0
  alter vdnf dc = 0
  alter vdnbf dc = $vsup
  op
  let const.idcu[$p] = i(vprobe) * 1e6
  setplot const
  destroy all
  alter vupf dc = 0
  alter vupbf dc = $vsup
  alter vdnf dc = $vsup
  alter vdnbf dc = 0
  op
  let const.idcd[$p] = -i(vprobe) * 1e6
  setplot const
  destroy all
  alter vov dc = 0
  foreach k 0 1 2 3 4 5 6
    let tdv = 1.1e-9 + const.eps[$k] * 1e-12
    alter @vf[pulse] = [ 0 $vsup $&tdv 100p 100p $spw 8n ]
    tran 1p 41n 0 5p
    let n = $p * 7 + $k
    let qsum = 0
    let tl = time[length(time) - 1]
    if tl < 40.9e-9
      set fail = 1
    end
    foreach c 1 2 3 4
      let ta = 1.1e-9 + $c * 8e-9 - 3.5e-9
      let tb = ta + 8e-9
      let qc = -1e30
      meas tran qc integ i(vprobe) from=$&ta to=$&tb >> meas.log
      if qc = -1e30
        set fail = 1
      end
      let qc = qc * 1e15
      let ekk = const.eps[$k]
      echo "cycle: vpre $&vp V, e $&ekk ps, cycle $c, q $&qc fC"
      if $c > 1
        let qsum = qsum + qc
      end
    end
    let const.qs[n] = qsum / 3
    let win = time ge 13.6e-9
    let vwin = v(cpo) * win + 10 * (1 - win)
    let const.vlo[n] = vecmin(vwin)
    let vwin = v(cpo) * win - 10 * (1 - win)
    let const.vhi[n] = vecmax(vwin)
    setplot const
    destroy all
  end
end
setplot const
if $fail = 1
  echo cp_pulse bench: a measure did not run, no figures printed
  quit 1
end
* ---------- figures ----------
let errall = 0
foreach p 0 1 2
  let vp = vps[$p]
  let iu = idcu[$p]
  let id = idcd[$p]
  echo "dc: vpre $&vp V, UP $&iu uA, DN $&id uA"
  let n0 = $p * 7
  let q0 = qs[n0]
  let errp = 0
  foreach k 0 1 2 3 4 5 6
    let n = $p * 7 + $k
    let ek = eps[$k]
    let qk = qs[n]
    let lo = vlo[n]
    let hi = vhi[n]
    if $k = 0
      echo "charge: vpre $&vp V, e 0 ps, q $&qk fC, out $&lo to $&hi V"
    else
      let g = (qk - q0) / ek * 1000
      if ek > 0
        let r = g / iu
      else
        let r = g / id
      end
      echo "charge: vpre $&vp V, e $&ek ps, q $&qk fC, gain $&g uA, ratio $&r, out $&lo to $&hi V"
      if abs(r - 1) > errp
        let errp = abs(r - 1)
      end
      if $p = 0
        let ea = abs(ek)
        if ek > 0
          echo "cp_gain_ua_p{$&ea} = $&g"
          echo "cp_gain_ratio_p{$&ea} = $&r"
        else
          echo "cp_gain_ua_m{$&ea} = $&g"
          echo "cp_gain_ratio_m{$&ea} = $&r"
        end
      end
    end
  end
  if errp > errall
    let errall = errp
  end
  let errp = errp * 100
  echo "worst gain error at vpre $&vp V: $&errp %"
  if $p = 0
    echo "cp_i_up_dc_ua = $&iu"
    echo "cp_i_dn_dc_ua = $&id"
    echo "cp_q0_fc = $&q0"
    echo "cp_gain_err_pct = $&errp"
  end
end
let errall = errall * 100
echo "cp_gain_err_all_pct = $&errall"
.endc
.end
