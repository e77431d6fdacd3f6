Retime bench: lock_smp against phase error, window by sweep and bisection, q timing
* The real pfd (analog/pfd.spice) drives the retiming flop (analog/retime.spice):
* d = the pfd's updn (UP OR DN), ck = the reference. Reference and feedback
* are pulse sources with 100 ps edges through 200 ohm, with the wire estimate
* of each net (30 fF, 200 um, as in pll_analog), at 125 MHz; fb is delayed
* by e against ref (e > 0: ref ahead, UP wider). q drives 5 fF (estimated
* input of the logic's synchroniser, not built at transistor level).
* Loads of the pfd's switch outputs: 22 fF each, the wire estimate (7.5 fF,
* 50 um) plus an estimate of the pump's switch-driver gates (15 fF: its
* NAND2 of 5/5 um or NOR2 of 2/9 um on each line). The pump itself is the
* load in benches/pfd.sp; here it is left out for run time (a pump
* transient step costs about ten times one of this bench's).
*
* Runs (trap, max step 5 ps, one run a point):
*  - coarse sweep: e = 0, then +-200, 400, 600, 800, 1000, 1200, 1500 ps;
*    q is read over the second reference cycle (9.6 to 17.0 ns, from 0.5 ns
*    after the ref edge to just before the next): its mean, least and
*    greatest value. q = 1 when the mean is above vdd/2. The sweep must give
*    q = 0 at e = 0 and +-200 ps, q = 1 at +-1500 ps, and a single step from
*    0 to 1 on each side; else the deck stops.
*  - window edges: on each side, five bisection runs inside the coarse step
*    (200 ps) bring the edge to within 6.25 ps.
*  - ramp: fb period 8.25 ns, so e moves by +250 ps a cycle from -1000 ps:
*    q falls to 0 and rises again to 1; the delay from the ref edge (vdd/2)
*    to each q transition (vdd/2) is measured.
* Figures:
*  window_pos_ps, window_neg_ps   smallest |e| of each sign found to give
*                   q = 1; a point window_res_ps nearer zero gives q = 0
*  window_res_ps    the bisection's last bracket
*  q_e0_v, q_p200_v, q_m200_v, q_p1500_v, q_m1500_v   mean q over the cycle
*  q_lock_max_v     greatest q over the cycle for e = 0 and +-200
*  q_out_min_v      least q over the cycle for e = +-1500
*  q_tcq_fall_ps, q_tcq_rise_ps   delay of the ramp run's q fall and rise
*                   from the ref edge before it
*  q_tcq_ps         the worse of the two
*  dly_rise_ps, dly_fall_ps   delay of the flop's internal delayed copy of
*                   d (node dly) after d rises and falls, at vdd/2, in the
*                   e = +1500 ps run
*  updn_1500_ps     width of d (updn) at vdd/2 in that run
* Any measure that does not run stops the deck before printing figures.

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
compose mags values 200 400 600 800 1000 1200 1500
let qp = mags * 0
let qn = mags * 0
let qpmn = mags * 0
let qpmx = mags * 0
let qnmn = mags * 0
let qnmx = mags * 0
let q0 = 0
let q0mx = 0
let qb = 0
let tcqf = 0
let tcqr = 0
let nf = 0
let nr = 0
let dlyr = 0
let dlyf = 0
let updnw = 0
* --- e = 0 ---
alter @vf[pulse] = [ 0 $&const.vs 1.1n 100p 100p $&const.pwr 8n ]
tran 1p 17.1n 0 5p
let qa = -1e30
let qx = -1e30
meas tran qa avg v(lock_smp) from=9.6n to=17.0n >> meas.log
meas tran qx max v(lock_smp) from=9.6n to=17.0n >> meas.log
if qa = -1e30 | qx = -1e30
  set fail = 1
end
let const.q0[0] = qa
let const.q0mx[0] = qx
setplot const
destroy all
* --- coarse sweep, each sign ---
foreach sg 1 -1
  foreach k 0 1 2 3 4 5 6
    let tdv = 1.1e-9 + $sg * const.mags[$k] * 1e-12
    alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pwr 8n ]
    tran 1p 17.1n 0 5p
    let qa = -1e30
    let qm = -1e30
    let qx = -1e30
    meas tran qa avg v(lock_smp) from=9.6n to=17.0n >> meas.log
    meas tran qm min v(lock_smp) from=9.6n to=17.0n >> meas.log
    meas tran qx max v(lock_smp) from=9.6n to=17.0n >> meas.log
    if qa = -1e30 | qm = -1e30 | qx = -1e30
      set fail = 1
    end
    if $k = 6
      if $sg = 1
        let ta = -1e30
        let tb = -1e30
        let tc = -1e30
        let td = -1e30
        meas tran ta when v(updn)=$&const.hv rise=1 from=8.5n >> meas.log
        meas tran tb when v(xdut.dly)=$&const.hv rise=1 from=8.5n >> meas.log
        meas tran tc when v(updn)=$&const.hv fall=1 from=8.5n >> meas.log
        meas tran td when v(xdut.dly)=$&const.hv fall=1 from=8.5n >> meas.log
        if ta = -1e30 | tb = -1e30 | tc = -1e30 | td = -1e30
          set fail = 1
        end
        let const.dlyr[0] = (tb - ta) * 1e12
        let const.dlyf[0] = (td - tc) * 1e12
        let const.updnw[0] = (tc - ta) * 1e12
      end
    end
    if $sg = 1
      let const.qp[$k] = qa
      let const.qpmn[$k] = qm
      let const.qpmx[$k] = qx
    else
      let const.qn[$k] = qa
      let const.qnmn[$k] = qm
      let const.qnmx[$k] = qx
    end
    setplot const
    destroy all
  end
end
setplot const
if $fail = 1
  echo retime bench: a measure did not run, no figures printed
  quit 1
end
echo sweep: e_ps q_mean_v q_min_v q_max_v
echo sweep: 0 $&q0 - $&q0mx
foreach k 0 1 2 3 4 5 6
  let ek = mags[$k]
  let qa = qp[$k]
  let qm = qpmn[$k]
  let qx = qpmx[$k]
  echo sweep: $&ek $&qa $&qm $&qx
  let ek = -mags[$k]
  let qa = qn[$k]
  let qm = qnmn[$k]
  let qx = qnmx[$k]
  echo sweep: $&ek $&qa $&qm $&qx
end
* q must be 0 at e = 0 and +-200 ps, 1 at +-1500 ps
if q0 > hv | qp[0] > hv | qn[0] > hv | qp[6] < hv | qn[6] < hv
  echo retime bench: q does not separate lock from the outer points, no figures printed
  quit 1
end
* the first point of each side giving q = 1, and every point beyond it 1
let ipos = 0
let ineg = 0
let bad = 0
foreach k 1 2 3 4 5 6
  if ipos = 0
    if qp[$k] > hv
      let ipos = $k
    end
  else
    if qp[$k] < hv
      let bad = 1
    end
  end
  if ineg = 0
    if qn[$k] > hv
      let ineg = $k
    end
  else
    if qn[$k] < hv
      let bad = 1
    end
  end
end
if bad = 1
  echo retime bench: q is not a single step against the phase error, no figures printed
  quit 1
end
* --- bisection inside each side's step ---
let hip = mags[ipos]
let iposm = ipos - 1
let lop = mags[iposm]
let hin = mags[ineg]
let inegm = ineg - 1
let lon = mags[inegm]
foreach sg 1 -1
  foreach it 1 2 3 4 5
    if $sg = 1
      let mid = (const.lop + const.hip) / 2
    else
      let mid = (const.lon + const.hin) / 2
    end
    let tdv = 1.1e-9 + $sg * mid * 1e-12
    alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pwr 8n ]
    tran 1p 17.1n 0 5p
    let qa = -1e30
    meas tran qa avg v(lock_smp) from=9.6n to=17.0n >> meas.log
    if qa = -1e30
      set fail = 1
    end
    let const.qb[0] = qa
    setplot const
    destroy all
    echo bisect: e_ps $sg x $&mid q_mean_v $&qb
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
let wpos = hip
let wneg = hin
let wres = hip - lop
if hin - lon > wres
  let wres = hin - lon
end
* --- ramp: e from -1000 ps, +250 ps a cycle ---
let tdv = 1.1e-9 - 1000e-12
let pwf = 4.125e-9 - 100e-12
alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&pwf 8.25n ]
tran 1p 90n 0 5p
let tqf = -1e30
let tqr = -1e30
meas tran tqf when v(lock_smp)=$&const.hv fall=1 >> meas.log
meas tran tqr when v(lock_smp)=$&const.hv rise=1 from=$&tqf >> meas.log
if tqf = -1e30 | tqr = -1e30
  set fail = 1
end
* the ref edge before each q transition: ref rises at 1.15 ns + n x 8 ns (vdd/2)
let nf = floor((tqf - 1.1e-9) / 8e-9)
let nr = floor((tqr - 1.1e-9) / 8e-9)
let trf = -1e30
let trr = -1e30
let tfrom = 1.0e-9 + nf * 8e-9
meas tran trf when v(ref)=$&const.hv rise=1 from=$&tfrom >> meas.log
let tfrom = 1.0e-9 + nr * 8e-9
meas tran trr when v(ref)=$&const.hv rise=1 from=$&tfrom >> meas.log
if trf = -1e30 | trr = -1e30
  set fail = 1
end
wrdata ramp.txt v(ref) v(fb) v(updn) v(lock_smp)
let const.tcqf[0] = (tqf - trf) * 1e12
let const.tcqr[0] = (tqr - trr) * 1e12
let const.nf[0] = nf
let const.nr[0] = nr
setplot const
destroy all
if $fail = 1
  echo retime bench: a measure did not run, no figures printed
  quit 1
end
let tcq = tcqf
if tcqr > tcq
  let tcq = tcqr
end
* the pulse that q reports after ref edge n is that of cycle n - 1
let ef = -1000 + 250 * (nf - 1)
let er = -1000 + 250 * (nr - 1)
echo ramp: q falls after ref edge $&nf reporting the cycle of e = $&ef ps
echo ramp: q rises after ref edge $&nr reporting the cycle of e = $&er ps
* --- figures ---
let qp2 = qp[0]
let qm2 = qn[0]
let qp15 = qp[6]
let qm15 = qn[6]
let qlm = q0mx
if qpmx[0] > qlm
  let qlm = qpmx[0]
end
if qnmx[0] > qlm
  let qlm = qnmx[0]
end
let qom = qpmn[6]
if qnmn[6] < qom
  let qom = qnmn[6]
end
echo "window_pos_ps = $&wpos"
echo "window_neg_ps = $&wneg"
echo "window_res_ps = $&wres"
echo "q_e0_v = $&q0"
echo "q_p200_v = $&qp2"
echo "q_m200_v = $&qm2"
echo "q_p1500_v = $&qp15"
echo "q_m1500_v = $&qm15"
echo "q_lock_max_v = $&qlm"
echo "q_out_min_v = $&qom"
echo "q_tcq_fall_ps = $&tcqf"
echo "q_tcq_rise_ps = $&tcqr"
echo "q_tcq_ps = $&tcq"
echo "dly_rise_ps = $&dlyr"
echo "dly_fall_ps = $&dlyf"
echo "updn_1500_ps = $&updnw"
.endc
.end
