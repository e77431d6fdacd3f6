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
*    0 to 1 on each side; else the deck stops. For e below -1100 ps fb's
*    delay is negative: fb is high from t = 0, cycle 0 has no DN pulse, and
*    what q reports after ref edge 1 is only the test of a pulse that does
*    not end (dly high at that edge), which can race the edge (it did at
*    tt, -40 C, 1.89 V, e = -1200 ps; docs/failures/retime-device-voltage.md).
*  - window edges: on each side, five bisection runs inside the coarse step
*    (200 ps) bring the edge to within 6.25 ps.
*  - ramp: fb period 8.25 ns, so e moves by +250 ps a cycle from -1000 ps:
*    q falls to 0 and rises again to 1; the delay from the ref edge (vdd/2)
*    to each q transition (vdd/2) is measured. The fall is searched from
*    9.65 ns (0.5 ns after ref edge 1), where q must be high (it reports
*    cycle 0, e = -1000 ps, outside the window): ref edge 0 samples the
*    start-up, the first fb edge only about 0.75 ns before it, and q's
*    state from the operating point, and so does not report a cycle.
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
*  vdev_rt_gs_v, vdev_rt_gd_v, vdev_rt_gb_v, vdev_rt_ds_v   the largest |V|
*                   between gate and source, gate and drain, gate and bulk,
*                   drain and source of any MOSFET of analog/retime.spice,
*                   over every time point of every transient run above (26
*                   runs: e = 0, the 14 sweep points, the 10 bisection
*                   points, the ramp)
*  vdev_rt_jrev_v   the largest reverse voltage of a drain or source
*                   junction to its bulk (NMOS: V(d or s) - V(b); PMOS:
*                   V(b) - V(d or s)), the same devices and runs
*  vdev_rt_jfwd_v   the largest forward voltage of such a junction (a
*                   node past its device's bulk rail), the same devices
*                   and runs
*                   The line "device voltages:" names the device that gives
*                   each of the six.
* Any measure that does not run stops the deck before printing figures.
*
* Device voltages. Rating: 1.95 V for |Vgs|, |Vgd|, |Vgb|, |Vds| and the
* junctions' reverse voltage of the kit's 1.8 V devices
* (sky130_fd_pr__nfet_01v8, pfet_01v8), as benches/pfd.sp and benches/div.sp
* hold them. Where it comes from: SkyWater's SKY130 device documentation
* gives 1.95 V as the range in which the SPICE models are valid ("Operating
* Voltages where SPICE models are valid"), not as a reliability limit; the
* kit's files on this machine hold no such table. Each figure is to stay at
* or below 1.95 V at every corner (at fast, 1.89 V, a node may go 0.06 V
* past a rail), and a forward junction voltage is to stay well below the
* junction's turn-on; this deck prints the figures and judges none of them.
* The device list (dvt, in the control block) names each MOSFET of
* analog/retime.spice with its drain, gate, source and bulk nets as the
* bench sees them (xdut.NET inside, the port's net outside; the ground vss
* as z0, a zero vector made in each run) and its type: a net renamed or
* gone leaves 99 V in its place, and the deck prints an ERROR line and no
* figure; so it does when the list does not hold the block's 103 devices
* or the check did not run after each of the 26 transient runs. A device
* added to analog/retime.spice is not covered until it is added to the
* list (and ndvx set to the count). The first operating point (which only
* reads vdd) is not read.
* Latest run: in analog/retime.spice's header.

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
* the retiming flop's MOSFETs, six words each: the name in
* analog/retime.spice, its drain, gate, source and bulk nets in this bench
* (z0: ground), then 1 for an NMOS and -1 for a PMOS (the junctions' sense)
set dvt = ( MNW1 xdut.w1 updn z0 z0 1 )
set dvt = ( $dvt MPW1 xdut.w1 updn vdd vdd -1 )
set dvt = ( $dvt MPW2 xdut.w2 xdut.w1 vdd vdd -1 )
set dvt = ( $dvt MNW2 xdut.w2 xdut.w1 z0 z0 1 )
set dvt = ( $dvt MNW3 xdut.w3 xdut.w2 z0 z0 1 )
set dvt = ( $dvt MPW3 xdut.w3 xdut.w2 vdd vdd -1 )
set dvt = ( $dvt MPW4 xdut.w4 xdut.w3 vdd vdd -1 )
set dvt = ( $dvt MNW4 xdut.w4 xdut.w3 z0 z0 1 )
set dvt = ( $dvt MCN_w1 z0 xdut.w1 z0 z0 1 )
set dvt = ( $dvt MCP_w1 vdd xdut.w1 vdd vdd -1 )
set dvt = ( $dvt MCN_w2 z0 xdut.w2 z0 z0 1 )
set dvt = ( $dvt MCP_w2 vdd xdut.w2 vdd vdd -1 )
set dvt = ( $dvt MCN_w3 z0 xdut.w3 z0 z0 1 )
set dvt = ( $dvt MCP_w3 vdd xdut.w3 vdd vdd -1 )
set dvt = ( $dvt MCN_w4 z0 xdut.w4 z0 z0 1 )
set dvt = ( $dvt MCP_w4 vdd xdut.w4 vdd vdd -1 )
set dvt = ( $dvt MNH1 xdut.dlyb xdut.w4 z0 z0 1 )
set dvt = ( $dvt MPH1 xdut.dlyb xdut.w4 vdd vdd -1 )
set dvt = ( $dvt MNH2 xdut.dly xdut.dlyb z0 z0 1 )
set dvt = ( $dvt MPH2 xdut.dly xdut.dlyb vdd vdd -1 )
set dvt = ( $dvt MCN_d z0 updn z0 z0 1 )
set dvt = ( $dvt MCP_d vdd updn vdd vdd -1 )
set dvt = ( $dvt MNC1 xdut.c1 updn z0 z0 1 )
set dvt = ( $dvt MPC1 xdut.c1 updn vdd vdd -1 )
set dvt = ( $dvt MNC1B xdut.c1b xdut.c1 z0 z0 1 )
set dvt = ( $dvt MPC1B xdut.c1b xdut.c1 vdd vdd -1 )
set dvt = ( $dvt MNT11 xdut.m11 xdut.c1b xdut.dly z0 1 )
set dvt = ( $dvt MPT11 xdut.m11 xdut.c1 xdut.dly vdd -1 )
set dvt = ( $dvt MNM1 xdut.m21 xdut.m11 z0 z0 1 )
set dvt = ( $dvt MPM1 xdut.m21 xdut.m11 vdd vdd -1 )
set dvt = ( $dvt MNMF1 xdut.m31 xdut.m21 z0 z0 1 )
set dvt = ( $dvt MPMF1 xdut.m31 xdut.m21 vdd vdd -1 )
set dvt = ( $dvt MNT21 xdut.m11 xdut.c1 xdut.m31 z0 1 )
set dvt = ( $dvt MPT21 xdut.m11 xdut.c1b xdut.m31 vdd -1 )
set dvt = ( $dvt MNT31 xdut.s11 xdut.c1 xdut.m21 z0 1 )
set dvt = ( $dvt MPT31 xdut.s11 xdut.c1b xdut.m21 vdd -1 )
set dvt = ( $dvt MNS1 xdut.s21 xdut.s11 z0 z0 1 )
set dvt = ( $dvt MPS1 xdut.s21 xdut.s11 vdd vdd -1 )
set dvt = ( $dvt MNSF1 xdut.s31 xdut.s21 z0 z0 1 )
set dvt = ( $dvt MPSF1 xdut.s31 xdut.s21 vdd vdd -1 )
set dvt = ( $dvt MNT41 xdut.s11 xdut.c1b xdut.s31 z0 1 )
set dvt = ( $dvt MPT41 xdut.s11 xdut.c1 xdut.s31 vdd -1 )
set dvt = ( $dvt MPOa xdut.d2 xdut.s11 vdd vdd -1 )
set dvt = ( $dvt MPOb xdut.d2 xdut.dlyb vdd vdd -1 )
set dvt = ( $dvt MNOa xdut.d2 xdut.dlyb xdut.na1 z0 1 )
set dvt = ( $dvt MNOb xdut.na1 xdut.s11 z0 z0 1 )
set dvt = ( $dvt MNC2 xdut.c2b ref z0 z0 1 )
set dvt = ( $dvt MPC2 xdut.c2b ref vdd vdd -1 )
set dvt = ( $dvt MNT12 xdut.m12 xdut.c2b xdut.d2 z0 1 )
set dvt = ( $dvt MPT12 xdut.m12 ref xdut.d2 vdd -1 )
set dvt = ( $dvt MNM2 xdut.m22 xdut.m12 z0 z0 1 )
set dvt = ( $dvt MPM2 xdut.m22 xdut.m12 vdd vdd -1 )
set dvt = ( $dvt MNMF2 xdut.m32 xdut.m22 z0 z0 1 )
set dvt = ( $dvt MPMF2 xdut.m32 xdut.m22 vdd vdd -1 )
set dvt = ( $dvt MNT22 xdut.m12 ref xdut.m32 z0 1 )
set dvt = ( $dvt MPT22 xdut.m12 xdut.c2b xdut.m32 vdd -1 )
set dvt = ( $dvt MNT32 xdut.s12 ref xdut.m22 z0 1 )
set dvt = ( $dvt MPT32 xdut.s12 xdut.c2b xdut.m22 vdd -1 )
set dvt = ( $dvt MNS2 xdut.s22 xdut.s12 z0 z0 1 )
set dvt = ( $dvt MPS2 xdut.s22 xdut.s12 vdd vdd -1 )
set dvt = ( $dvt MNSF2 xdut.s32 xdut.s22 z0 z0 1 )
set dvt = ( $dvt MPSF2 xdut.s32 xdut.s22 vdd vdd -1 )
set dvt = ( $dvt MNT42 xdut.s12 xdut.c2b xdut.s32 z0 1 )
set dvt = ( $dvt MPT42 xdut.s12 ref xdut.s32 vdd -1 )
set dvt = ( $dvt MCN_c1 z0 xdut.c1 z0 z0 1 )
set dvt = ( $dvt MCP_c1 vdd xdut.c1 vdd vdd -1 )
set dvt = ( $dvt MCN_c1b z0 xdut.c1b z0 z0 1 )
set dvt = ( $dvt MCP_c1b vdd xdut.c1b vdd vdd -1 )
set dvt = ( $dvt MCN_c2b z0 xdut.c2b z0 z0 1 )
set dvt = ( $dvt MCP_c2b vdd xdut.c2b vdd vdd -1 )
set dvt = ( $dvt MCN_m11 z0 xdut.m11 z0 z0 1 )
set dvt = ( $dvt MCP_m11 vdd xdut.m11 vdd vdd -1 )
set dvt = ( $dvt MCN_m21 z0 xdut.m21 z0 z0 1 )
set dvt = ( $dvt MCP_m21 vdd xdut.m21 vdd vdd -1 )
set dvt = ( $dvt MCN_m31 z0 xdut.m31 z0 z0 1 )
set dvt = ( $dvt MCP_m31 vdd xdut.m31 vdd vdd -1 )
set dvt = ( $dvt MCN_s11 z0 xdut.s11 z0 z0 1 )
set dvt = ( $dvt MCP_s11 vdd xdut.s11 vdd vdd -1 )
set dvt = ( $dvt MCN_s21 z0 xdut.s21 z0 z0 1 )
set dvt = ( $dvt MCP_s21 vdd xdut.s21 vdd vdd -1 )
set dvt = ( $dvt MCN_s31 z0 xdut.s31 z0 z0 1 )
set dvt = ( $dvt MCP_s31 vdd xdut.s31 vdd vdd -1 )
set dvt = ( $dvt MCN_dly z0 xdut.dly z0 z0 1 )
set dvt = ( $dvt MCP_dly vdd xdut.dly vdd vdd -1 )
set dvt = ( $dvt MCN_dlyb z0 xdut.dlyb z0 z0 1 )
set dvt = ( $dvt MCP_dlyb vdd xdut.dlyb vdd vdd -1 )
set dvt = ( $dvt MCN_d2 z0 xdut.d2 z0 z0 1 )
set dvt = ( $dvt MCP_d2 vdd xdut.d2 vdd vdd -1 )
set dvt = ( $dvt MCP_na1 vdd xdut.na1 vdd vdd -1 )
set dvt = ( $dvt MCN_m12 z0 xdut.m12 z0 z0 1 )
set dvt = ( $dvt MCP_m12 vdd xdut.m12 vdd vdd -1 )
set dvt = ( $dvt MCN_m22 z0 xdut.m22 z0 z0 1 )
set dvt = ( $dvt MCP_m22 vdd xdut.m22 vdd vdd -1 )
set dvt = ( $dvt MCN_m32 z0 xdut.m32 z0 z0 1 )
set dvt = ( $dvt MCP_m32 vdd xdut.m32 vdd vdd -1 )
set dvt = ( $dvt MCN_s12 z0 xdut.s12 z0 z0 1 )
set dvt = ( $dvt MCP_s12 vdd xdut.s12 vdd vdd -1 )
set dvt = ( $dvt MCN_s22 z0 xdut.s22 z0 z0 1 )
set dvt = ( $dvt MCP_s22 vdd xdut.s22 vdd vdd -1 )
set dvt = ( $dvt MCN_s32 z0 xdut.s32 z0 z0 1 )
set dvt = ( $dvt MCP_s32 vdd xdut.s32 vdd vdd -1 )
set dvt = ( $dvt MNQ lock_smp xdut.s12 z0 z0 1 )
set dvt = ( $dvt MPQ lock_smp xdut.s12 vdd vdd -1 )
let ndvx = 103
let ndvw = 0
foreach dw $dvt
  let ndvw = ndvw + 1
end
let ndv = ndvw / 6
* worst of each term: gs, gd, gb, ds, junction reverse, junction forward
let dvm = vector(6) * 0 - 1e30
let dvi = vector(6) * 0
let ndvr = 0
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
* device voltages over this run: each device's nets (dvt); the worst of
* each term into const.dvm (gs, gd, gb, ds, junction reverse, junction
* forward), its device into const.dvi
let z0 = 0*time
let idv = 1
while idv <= const.ndv
  let iw = 6*idv - 4
  set swd = "$&iw"
  let iw = iw + 1
  set swg = "$&iw"
  let iw = iw + 1
  set sws = "$&iw"
  let iw = iw + 1
  set swb = "$&iw"
  let iw = iw + 1
  set swk = "$&iw"
  let vd_ = 0*time + 99
  let vd_ = v($dvt[$swd])
  let vg_ = 0*time + 99
  let vg_ = v($dvt[$swg])
  let vs_ = 0*time + 99
  let vs_ = v($dvt[$sws])
  let vb_ = 0*time + 99
  let vb_ = v($dvt[$swb])
  let kj = $dvt[$swk]
  let dtv = vector(6)
  let dtv[0] = vecmax(abs(vg_ - vs_))
  let dtv[1] = vecmax(abs(vg_ - vd_))
  let dtv[2] = vecmax(abs(vg_ - vb_))
  let dtv[3] = vecmax(abs(vd_ - vs_))
  let dtv[4] = vecmax(kj * (vd_ - vb_))
  if vecmax(kj * (vs_ - vb_)) > dtv[4]
    let dtv[4] = vecmax(kj * (vs_ - vb_))
  end
  let dtv[5] = vecmax(kj * (vb_ - vd_))
  if vecmax(kj * (vb_ - vs_)) > dtv[5]
    let dtv[5] = vecmax(kj * (vb_ - vs_))
  end
  foreach j 0 1 2 3 4 5
    if dtv[$j] > const.dvm[$j]
      let const.dvm[$j] = dtv[$j]
      let const.dvi[$j] = idv
    end
  end
  let idv = idv + 1
end
let const.ndvr = const.ndvr + 1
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
    * device voltages over this run: each device's nets (dvt); the worst of
    * each term into const.dvm (gs, gd, gb, ds, junction reverse, junction
    * forward), its device into const.dvi
    let z0 = 0*time
    let idv = 1
    while idv <= const.ndv
      let iw = 6*idv - 4
      set swd = "$&iw"
      let iw = iw + 1
      set swg = "$&iw"
      let iw = iw + 1
      set sws = "$&iw"
      let iw = iw + 1
      set swb = "$&iw"
      let iw = iw + 1
      set swk = "$&iw"
      let vd_ = 0*time + 99
      let vd_ = v($dvt[$swd])
      let vg_ = 0*time + 99
      let vg_ = v($dvt[$swg])
      let vs_ = 0*time + 99
      let vs_ = v($dvt[$sws])
      let vb_ = 0*time + 99
      let vb_ = v($dvt[$swb])
      let kj = $dvt[$swk]
      let dtv = vector(6)
      let dtv[0] = vecmax(abs(vg_ - vs_))
      let dtv[1] = vecmax(abs(vg_ - vd_))
      let dtv[2] = vecmax(abs(vg_ - vb_))
      let dtv[3] = vecmax(abs(vd_ - vs_))
      let dtv[4] = vecmax(kj * (vd_ - vb_))
      if vecmax(kj * (vs_ - vb_)) > dtv[4]
        let dtv[4] = vecmax(kj * (vs_ - vb_))
      end
      let dtv[5] = vecmax(kj * (vb_ - vd_))
      if vecmax(kj * (vb_ - vs_)) > dtv[5]
        let dtv[5] = vecmax(kj * (vb_ - vs_))
      end
      foreach j 0 1 2 3 4 5
        if dtv[$j] > const.dvm[$j]
          let const.dvm[$j] = dtv[$j]
          let const.dvi[$j] = idv
        end
      end
      let idv = idv + 1
    end
    let const.ndvr = const.ndvr + 1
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
    * device voltages over this run: each device's nets (dvt); the worst of
    * each term into const.dvm (gs, gd, gb, ds, junction reverse, junction
    * forward), its device into const.dvi
    let z0 = 0*time
    let idv = 1
    while idv <= const.ndv
      let iw = 6*idv - 4
      set swd = "$&iw"
      let iw = iw + 1
      set swg = "$&iw"
      let iw = iw + 1
      set sws = "$&iw"
      let iw = iw + 1
      set swb = "$&iw"
      let iw = iw + 1
      set swk = "$&iw"
      let vd_ = 0*time + 99
      let vd_ = v($dvt[$swd])
      let vg_ = 0*time + 99
      let vg_ = v($dvt[$swg])
      let vs_ = 0*time + 99
      let vs_ = v($dvt[$sws])
      let vb_ = 0*time + 99
      let vb_ = v($dvt[$swb])
      let kj = $dvt[$swk]
      let dtv = vector(6)
      let dtv[0] = vecmax(abs(vg_ - vs_))
      let dtv[1] = vecmax(abs(vg_ - vd_))
      let dtv[2] = vecmax(abs(vg_ - vb_))
      let dtv[3] = vecmax(abs(vd_ - vs_))
      let dtv[4] = vecmax(kj * (vd_ - vb_))
      if vecmax(kj * (vs_ - vb_)) > dtv[4]
        let dtv[4] = vecmax(kj * (vs_ - vb_))
      end
      let dtv[5] = vecmax(kj * (vb_ - vd_))
      if vecmax(kj * (vb_ - vs_)) > dtv[5]
        let dtv[5] = vecmax(kj * (vb_ - vs_))
      end
      foreach j 0 1 2 3 4 5
        if dtv[$j] > const.dvm[$j]
          let const.dvm[$j] = dtv[$j]
          let const.dvi[$j] = idv
        end
      end
      let idv = idv + 1
    end
    let const.ndvr = const.ndvr + 1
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
let qr1 = -1e30
meas tran qr1 find v(lock_smp) at=9.65n >> meas.log
if qr1 < const.hv
  echo retime bench: q is not high after ref edge 1 of the ramp run (e = -1000 ps), no figures printed
  quit 1
end
meas tran tqf when v(lock_smp)=$&const.hv fall=1 from=9.65n >> meas.log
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
* device voltages over this run: each device's nets (dvt); the worst of
* each term into const.dvm (gs, gd, gb, ds, junction reverse, junction
* forward), its device into const.dvi
let z0 = 0*time
let idv = 1
while idv <= const.ndv
  let iw = 6*idv - 4
  set swd = "$&iw"
  let iw = iw + 1
  set swg = "$&iw"
  let iw = iw + 1
  set sws = "$&iw"
  let iw = iw + 1
  set swb = "$&iw"
  let iw = iw + 1
  set swk = "$&iw"
  let vd_ = 0*time + 99
  let vd_ = v($dvt[$swd])
  let vg_ = 0*time + 99
  let vg_ = v($dvt[$swg])
  let vs_ = 0*time + 99
  let vs_ = v($dvt[$sws])
  let vb_ = 0*time + 99
  let vb_ = v($dvt[$swb])
  let kj = $dvt[$swk]
  let dtv = vector(6)
  let dtv[0] = vecmax(abs(vg_ - vs_))
  let dtv[1] = vecmax(abs(vg_ - vd_))
  let dtv[2] = vecmax(abs(vg_ - vb_))
  let dtv[3] = vecmax(abs(vd_ - vs_))
  let dtv[4] = vecmax(kj * (vd_ - vb_))
  if vecmax(kj * (vs_ - vb_)) > dtv[4]
    let dtv[4] = vecmax(kj * (vs_ - vb_))
  end
  let dtv[5] = vecmax(kj * (vb_ - vd_))
  if vecmax(kj * (vb_ - vs_)) > dtv[5]
    let dtv[5] = vecmax(kj * (vb_ - vs_))
  end
  foreach j 0 1 2 3 4 5
    if dtv[$j] > const.dvm[$j]
      let const.dvm[$j] = dtv[$j]
      let const.dvi[$j] = idv
    end
  end
  let idv = idv + 1
end
let const.ndvr = const.ndvr + 1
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
* the device check: every device of the list, after each of the 26 runs
* (e = 0, 14 sweep points, 10 bisection points, the ramp), no net missing
if ndv <> ndvx | ndvr <> 26 | dvm[0] > 90 | dvm[1] > 90 | dvm[2] > 90 | dvm[3] > 90 | dvm[4] > 90 | dvm[5] > 90
  echo "ERROR: retime bench: the device check did not cover every device and run (devices $&ndv of $&ndvx, runs $&ndvr of 26), or a net is missing; no figures printed"
  quit 1
end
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
let vgs = dvm[0]
let vgd = dvm[1]
let vgb = dvm[2]
let vds = dvm[3]
let vjr = dvm[4]
let vjf = dvm[5]
echo "vdev_rt_gs_v = $&vgs"
echo "vdev_rt_gd_v = $&vgd"
echo "vdev_rt_gb_v = $&vgb"
echo "vdev_rt_ds_v = $&vds"
echo "vdev_rt_jrev_v = $&vjr"
echo "vdev_rt_jfwd_v = $&vjf"
let iw = 6 * dvi[0] - 5
set sw0 = "$&iw"
let iw = 6 * dvi[1] - 5
set sw1 = "$&iw"
let iw = 6 * dvi[2] - 5
set sw2 = "$&iw"
let iw = 6 * dvi[3] - 5
set sw3 = "$&iw"
let iw = 6 * dvi[4] - 5
set sw4 = "$&iw"
let iw = 6 * dvi[5] - 5
set sw5 = "$&iw"
echo device voltages: gs $dvt[$sw0] gd $dvt[$sw1] gb $dvt[$sw2] ds $dvt[$sw3] jrev $dvt[$sw4] jfwd $dvt[$sw5]
.endc
.end
