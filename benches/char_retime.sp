char_retime: the lock detector's window by bisection, and its flop's delay (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that signoff
* names: it puts the corner's models ($SIGNOFF_HEADER) and the leaf blocks
* ($SIGNOFF_NETLIST) after this title line.
*
* The circuit of benches/retime.sp: the real pfd drives the retiming flop
* (d = the pfd's updn, ck = the reference); reference and feedback are pulse
* sources with 100 ps edges through 200 ohm, with the 30 fF wire estimate of
* each net, at 125 MHz; fb is delayed by e against ref (e > 0: ref ahead, UP
* wider); the pfd's switch outputs carry 22 fF each (wire and the pump's
* driver gates), q drives 5 fF. That bench's full sweep, bisection and ramp
* take about 1.5 to 3 minutes; the characteriser needs the window and a
* delay only, from fewer runs:
*  - each run: trap, max step 5 ps, to 17.05 ns (not 17.1: the reference
*    rises there, and a run ending on that edge stopped once with "timestep
*    too small");
*  - e = 0, +1500 and -1500 ps: q must read 0 at e = 0 and 1 at +-1500 ps
*    (q read over the second reference cycle, 9.6 to 17.0 ns: its mean
*    against vdd/2), else the deck stops;
*  - on each side, seven bisection runs between 0 and 1500 ps bring the
*    window's edge to within 11.7 ps (q is a single step in |e| on each
*    side, as benches/retime.sp checks with its coarse sweep);
*  - the delay from the reference's rising edge (vdd/2) to the move of q
*    (vdd/2) that it clocks: q starts in the state that the operating point
*    gives it, which differs between corners, so the delay is that of q's
*    fall in the e = 0 run and of its rise in the e = +-1500 ps runs,
*    whichever happen, the larger if both (benches/retime.sp measures both
*    from a ramp: 212.7 ps fall and 176.3 ps rise at typical).
* Prints window_pos_s, window_neg_s (the least |e| of each sign found to give
* q = 1), window_res_s (the last bracket) and tcq_s. A measure that does not
* run, or a q that does not separate e = 0 from +-1500 ps, prints an ERROR
* line and exits with status 1.

.param per=8n t0=1.1n

Vdd vdd 0 {vdd}
Vr rs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rr rs ref 200
c_wire_ref ref 0 30f          $ 200 um: reference input to pfd and retime
Vf fs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rf fs fb 200
c_wire_fb fb 0 30f            $ 200 um: div8_tspc to pfd

Xpfd ref fb up upb dn dnb updn vdd 0 pfd
Cl_up up 0 22f
Cl_upb upb 0 22f
Cl_dn dn 0 22f
Cl_dnb dnb 0 22f

Xdut updn ref lock_smp vdd 0 retime

* the PFD's dynamic nodes preset clear (bu, bd at vdd: UP and DN low), as
* benches/pfd.sp, benches/cp_pulse.sp and benches/loop.py do: with ref and fb
* low nothing drives them, and the operating point can leave them near
* mid-supply, from which the first reference edge can fire the reset alone
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}
Cl_q lock_smp 0 5f

.option method=trap
.control
set num_threads=1
set fail = 0
op
setplot const
let vs = op1.v(vdd)
let hv = vs / 2
let pwr = 4e-9 - 100e-12
destroy op1
let qe = vector(3)
let tcq = 0
let qb = 0
* --- e = 0, +1500, -1500 ps ---
foreach k 0 1 2
  if $k = 0
    let tdv = 1.1e-9
  end
  if $k = 1
    let tdv = 1.1e-9 + 1500e-12
  end
  if $k = 2
    let tdv = 1.1e-9 - 1500e-12
  end
  alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pwr 8n ]
  tran 1p 17.05n 0 5p
  let qa = -1e30
  meas tran qa avg v(lock_smp) from=9.6n to=17.0n >> char_retime_meas.log
  if qa = -1e30
    set fail = 1
  end
  * q's delay after the reference edge that clocks it: q starts in the
  * state the operating point gives it (it differs between corners), so
  * whichever of these runs moves q gives it: a fall in the e = 0 run, a
  * rise in the e = +-1500 ps runs
  let tr1 = -1e30
  let tr2 = -1e30
  meas tran tr1 when v(ref)=$&const.hv rise=1 >> char_retime_meas.log
  meas tran tr2 when v(ref)=$&const.hv rise=2 >> char_retime_meas.log
  if tr1 = -1e30 | tr2 = -1e30
    set fail = 1
  end
  let tq = -1e30
  if $k = 0
    meas tran tq when v(lock_smp)=$&const.hv fall=1 >> char_retime_meas.log
  else
    meas tran tq when v(lock_smp)=$&const.hv rise=1 >> char_retime_meas.log
  end
  if tq > 0
    if tq > tr2
      let dq = tq - tr2
    else
      let dq = tq - tr1
    end
    if dq > const.tcq
      let const.tcq = dq
    end
  end
  let const.qe[$k] = qa
  setplot const
  destroy all
end
setplot const
if $fail = 1
  echo "ERROR: char_retime: a measure did not run"
  quit 1
end
if qe[0] > hv | qe[1] < hv | qe[2] < hv
  echo "ERROR: char_retime: q does not read 0 at e = 0 and 1 at +-1500 ps"
  quit 1
end
if tcq <= 0
  echo "ERROR: char_retime: q moved in none of the three runs"
  quit 1
end
* --- bisection on each side: q(lo) = 0, q(hi) = 1 ---
let lop = 0
let hip = 1500
let lon = 0
let hin = 1500
foreach sg 1 -1
  foreach it 1 2 3 4 5 6 7
    if $sg = 1
      let mid = (const.lop + const.hip) / 2
    else
      let mid = (const.lon + const.hin) / 2
    end
    let tdv = 1.1e-9 + $sg * mid * 1e-12
    alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pwr 8n ]
    tran 1p 17.05n 0 5p
    let qa = -1e30
    meas tran qa avg v(lock_smp) from=9.6n to=17.0n >> char_retime_meas.log
    if qa = -1e30
      set fail = 1
    end
    let const.qb[0] = qa
    setplot const
    destroy all
    if $sg = 1
      if qb > hv
        let hip = mid
      else
        let lop = mid
      end
    else
      if qb > hv
        let hin = mid
      else
        let lon = mid
      end
    end
  end
end
setplot const
if $fail = 1
  echo "ERROR: char_retime: a measure did not run"
  quit 1
end
let wpos = hip * 1e-12
let wneg = hin * 1e-12
let wres = (hip - lop) * 1e-12
if (hin - lon) * 1e-12 > wres
  let wres = (hin - lon) * 1e-12
end
echo "window_pos_s = $&wpos"
echo "window_neg_s = $&wneg"
echo "window_res_s = $&wres"
echo "tcq_s = $&tcq"
quit 0
.endc
.end
