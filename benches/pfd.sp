PFD bench: reset pulse, UP/DN transfer and dead zone, UP/DN match, pump charge, fmax
* pfd (analog/pfd.spice) driven by a reference and a feedback clock, each a
* pulse source with 100 ps edges through 200 ohm and the wire estimate of its
* net (30 fF, 200 um, as in pll_analog). Loads: the charge pump
* (analog/cp.spice) on up, upb, dn, dnb, enabled, code 8 (icp3 high; its
* four code lines from DC sources, so that the q0 runs below can set code
* 15), 20 uA into its iref, its out held at 0.9 V by a source (whose current
* is the pump's output current); the wire estimate of each switch line (7.5 fF,
* 50 um); updn into the retiming flop (analog/retime.spice) clocked by the
* reference, whose q drives 5 fF (estimated input of the logic's
* synchroniser, not built at transistor level).
*
* Runs (trap, one run a point, each point set by altering the feedback
* source; max step 2 ps for |e| <= 10 ps, 5 ps elsewhere and for fmax.
* Against a max step of 1 ps, 5 ps moved out(0) by 0.005 ps and the UP and
* DN widths by 0.14 ps (typical), but the pump charge q near e = 0 by up to
* 0.37 fC (fast); 2 ps moved that charge by at most 0.024 fC (fast, e = -2,
* -1, 0 ps)):
*  - transfer at 125 MHz: fb delayed by e against ref, e = -1000, -500,
*    -200, -100, -50, -10, -5, -2, 0, 2, 5, 10, 50, 100, 200, 500, 1000 ps
*    (e > 0: ref ahead, UP wider).
*    out(e) = integral of (v(up) - v(dn)) / vdd, in ps, from 7.6 to 11.6 ns,
*    around the second reference edge (9.1 ns; the first, at 1.1 ns, sets
*    the flops' state); up and dn are low elsewhere in that span. The span
*    ends 0.7 ns after the latest pulse ends (e = +1000 ps at slow: fb at
*    10.1 ns, a reset pulse of about 0.53 ns), so that it also holds the
*    pump's current after the pulse.
*    q(e) = charge into the pump's output (the current of the 0.9 V source)
*    over the same span, in fC.
*  - in lock (e = 0), the same run: UP and DN widths at vdd/2, UP/DN edge
*    skew, and the skew of each complementary pair (up rising at vdd/2
*    against upb falling at vdd/2, and the other edge).
*  - fmax: at 500, 1000, 1500, 2000 MHz, e = +200 and -200 ps, out over
*    the third period; a frequency passes when out(+200) - out(-200) is
*    within 10% of 400 ps.
*  - net charge in lock at code 15: e = 0, the pump at code 15 (icp0..icp3
*    high), its out held at 0.5, 0.9 and 1.3 V in turn (the tuning range
*    with 0.1 V to spare at each end), max step 2 ps, to 15.6 ns;
*    q0_15(v) = charge into the pump's output from 7.6 to 15.6 ns, one whole
*    reference period around the second reference edge (9.1 ns): both lock
*    pulses and the pump's leakage for the rest of the cycle. The drawn
*    pump's wiring (unequal line loads, coupling into out) shows in it.
* Figures:
*  reset_pulse_ps   the shorter of the UP and DN pulse widths at e = 0
*  up_pulse_ps, dn_pulse_ps   each width at e = 0
*  up_dn_width_diff_ps   |UP width - DN width| at e = 0
*  up_dn_skew_ps    worst of |t(up rise) - t(dn rise)|, |t(up fall) - t(dn fall)| at e = 0
*  up_upb_skew_ps, dn_dnb_skew_ps   worst crossing misalignment of each pair
*  offset_abs_ps    |out(0)|
*  dead_zone_ps     the largest |e| swept whose out(e) - out(0) misses e by
*                   more than 10% of e; 0 when every point, down to 2 ps,
*                   meets it
*  monotonic        1 when out(e) and q(e) both rise at every step of the
*                   sweep, else 0
*  slope_zero       (out(2) - out(-2)) / 4 ps: the transfer's slope at zero
*  gain_err_small_pct  worst |slope - 1| x 100 between successive points of
*                   e = -10 -5 -2 0 2 5 10 ps
*  gain_err_pct     worst |slope - 1| x 100 between successive points of
*                   e = -500 -200 -100 -50 0 50 100 200 500 ps
*  cp_q0_abs_fc     |q(0)|: the pump's net charge a cycle in lock
*  cp_slope_zero_ua    (q(2) - q(-2)) / 4 ps, in uA (the pump current that
*                   the phase error sees at zero)
*  cp_slope_far_ua     (q(500) - q(-500)) / 1000 ps, in uA
*  cp_slope_ratio   cp_slope_zero_ua / cp_slope_far_ua (1 without dead zone
*                   in the pump's charge)
*  cp_gain_err_small_pct  worst |slope of q / cp_slope_far_ua - 1| x 100
*                   between successive points of e = -10 -5 -2 0 2 5 10 ps
*  fmax_mhz         highest frequency of the list that passes, with every
*                   lower one passing (125 MHz from the transfer run)
*  q0_c15_0p5_fc, q0_c15_0p9_fc, q0_c15_1p3_fc   q0_15 at 0.5, 0.9 and 1.3 V,
*                   in fC, signed (> 0: the pump sourced charge into out)
*  q0_c15_worst_fc  the largest |q0_15| of the three
*  vdev_pfd_gs_v, vdev_pfd_gd_v, vdev_pfd_gb_v, vdev_pfd_ds_v   the largest
*                   |V| between gate and source, gate and drain, gate and
*                   bulk, drain and source of any of the PFD's 65 MOSFETs,
*                   over every time point of every transient run above
*                   (28 runs); the line "device voltages:" names the
*                   device that gives each
* Any measure that does not run stops the deck before printing figures.
*
* Device voltages. Rating: 1.95 V for |Vgs|, |Vgd|, |Vgb| and |Vds| of the
* kit's 1.8 V devices (sky130_fd_pr__nfet_01v8, pfet_01v8), as
* benches/osc.sp and benches/div.sp hold them. Where it comes from:
* SkyWater's SKY130 device documentation gives 1.95 V as the range in which
* the SPICE models are valid ("Operating Voltages where SPICE models are
* valid"), not as a reliability limit; the kit's files on this machine hold
* no such table. Each figure
* is to stay at or below 1.95 V at every corner; this deck prints the
* figures and judges none of them. The device list (dvt, in the control
* block) names each MOSFET of analog/pfd.spice with its drain, gate,
* source and bulk nets as the bench sees them (xdut.NET inside, the port's
* net outside; the ground vss as z0, a zero vector made in each run): a
* net renamed or gone there leaves 99 V in its place (and ngspice's error
* for the missing vector), and the deck prints an ERROR line and no
* figure; so it does when the list does not hold 65 devices or the check
* did not run after each of the 28 transient runs. A device added to
* analog/pfd.spice is not covered until it is added to the list. The first
* operating point (which only reads vdd) is not read; the drain and source
* junctions to bulk are not read.
* Latest run, `signoff sim signoff/slorq.toml pfd --corner X` (the drawn
* pump's extraction, the pfd with its stack holders and the retiming flop
* schematic with its capacitors; 2026-12-22), vdev_pfd_gs_v / gd / gb / ds
* in V: typical 1.9386 / 1.9367 / 1.9386 / 1.9436, slow 1.8666 / 1.8986 /
* 1.8715 / 1.8989, fast 2.0249 / 2.0232 / 2.0322 / 2.0513. Within the
* rating at typical and slow; over it at fast, every term
* (docs/failures/pfd-device-voltage.md). The devices named (in lower case,
* as ngspice prints them): typical mnh1 (gs, gb), mno (gd), mpod (ds);
* slow mn5u (gs, gb), mn3u (gd), mn5d (ds); fast mnh1 (gs), mno (gd),
* mn5d (gb), mnhd (ds). The design before the holders (56 MOSFETs), the
* same command: typical 2.012 / 2.009 / 2.012 / 2.135, slow 1.916 / 1.913
* / 1.916 / 2.015, fast 2.103 / 2.100 / 2.103 / 2.267. Run time at one
* corner on one core: about 6 to 8 minutes wall clock (beside other runs
* on the machine).

.param per=8n ed=0 t0=1.1n

Vdd vdd 0 {vdd}
Vr rs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rr rs ref 200
c_wire_ref ref 0 30f          $ 200 um: reference input to pfd and retime
Vf fs 0 pulse(0 {vdd} {t0+ed} 100p 100p {per/2-100p} {per})
Rf fs fb 200
c_wire_fb fb 0 30f            $ 200 um: div8_tspc to pfd

Xdut ref fb up upb dn dnb updn vdd 0 pfd

c_wire_up up 0 7.5f           $ 50 um: pfd to cp, each switch line
c_wire_upb upb 0 7.5f         $ 50 um
c_wire_dn dn 0 7.5f           $ 50 um
c_wire_dnb dnb 0 7.5f         $ 50 um
Xcp up upb dn dnb icp0 icp1 icp2 icp3 0 iref out vdd vdd 0 cp
Vicp0 icp0 0 dc 0
Vicp1 icp1 0 dc 0
Vicp2 icp2 0 dc 0
Vicp3 icp3 0 dc {vdd}
Iref vdd iref 20u
Vout out 0 0.9

Xrt updn ref lock_smp vdd 0 retime
Clsmp lock_smp 0 5f

* the flops' dynamic nodes preset clear (bu, bd at vdd: UP and DN low), as
* benches/loop.py and benches/cp_pulse.sp do: with ref and fb low nothing
* drives them, and the operating point left them near mid-supply, from which
* the first reference edge could fire the reset alone (fast, e = +-1000 ps:
* DN then stayed high until the second reference edge)
.ic v(xdut.bu)={vdd} v(xdut.bd)={vdd}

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
* the PFD's MOSFETs, five words each: the name in analog/pfd.spice, then
* its drain, gate, source and bulk nets in this bench (z0: ground)
set dvt = ( MP1u xdut.n1u xdut.rst vdd vdd )
set dvt = ( $dvt MP2u xdut.au ref xdut.n1u vdd )
set dvt = ( $dvt MN3u xdut.au xdut.rst z0 z0 )
set dvt = ( $dvt MP4u xdut.bu xdut.au vdd vdd )
set dvt = ( $dvt MN5u xdut.bu xdut.au xdut.n2u z0 )
set dvt = ( $dvt MN6u xdut.n2u ref z0 z0 )
set dvt = ( $dvt MNHu xdut.n1u xdut.rst z0 z0 )
set dvt = ( $dvt MNGu xdut.n2u xdut.rst z0 z0 )
set dvt = ( $dvt MNAu xdut.cu xdut.bu z0 z0 )
set dvt = ( $dvt MPAu xdut.cu xdut.bu vdd vdd )
set dvt = ( $dvt MNBu xdut.cub xdut.cu z0 z0 )
set dvt = ( $dvt MPBu xdut.cub xdut.cu vdd vdd )
set dvt = ( $dvt MNCu up xdut.cub z0 z0 )
set dvt = ( $dvt MPCu up xdut.cub vdd vdd )
set dvt = ( $dvt MNTu upb vdd xdut.cub z0 )
set dvt = ( $dvt MPTu upb z0 xdut.cub vdd )
set dvt = ( $dvt MP1d xdut.n1d xdut.rst vdd vdd )
set dvt = ( $dvt MP2d xdut.ad fb xdut.n1d vdd )
set dvt = ( $dvt MN3d xdut.ad xdut.rst z0 z0 )
set dvt = ( $dvt MP4d xdut.bd xdut.ad vdd vdd )
set dvt = ( $dvt MN5d xdut.bd xdut.ad xdut.n2d z0 )
set dvt = ( $dvt MN6d xdut.n2d fb z0 z0 )
set dvt = ( $dvt MNHd xdut.n1d xdut.rst z0 z0 )
set dvt = ( $dvt MNGd xdut.n2d xdut.rst z0 z0 )
set dvt = ( $dvt MNAd xdut.cd xdut.bd z0 z0 )
set dvt = ( $dvt MPAd xdut.cd xdut.bd vdd vdd )
set dvt = ( $dvt MNBd xdut.cdb xdut.cd z0 z0 )
set dvt = ( $dvt MPBd xdut.cdb xdut.cd vdd vdd )
set dvt = ( $dvt MNCd dn xdut.cdb z0 z0 )
set dvt = ( $dvt MPCd dn xdut.cdb vdd vdd )
set dvt = ( $dvt MNTd dnb vdd xdut.cdb z0 )
set dvt = ( $dvt MPTd dnb z0 xdut.cdb vdd )
set dvt = ( $dvt MNEu xdut.ru xdut.bu z0 z0 )
set dvt = ( $dvt MPEu xdut.ru xdut.bu vdd vdd )
set dvt = ( $dvt MNEd xdut.rd xdut.bd z0 z0 )
set dvt = ( $dvt MPEd xdut.rd xdut.bd vdd vdd )
set dvt = ( $dvt MNNa xdut.rn0 xdut.ru xdut.nn1 z0 )
set dvt = ( $dvt MNNb xdut.nn1 xdut.rd z0 z0 )
set dvt = ( $dvt MNNc xdut.rn0 xdut.rd xdut.nn2 z0 )
set dvt = ( $dvt MNNd xdut.nn2 xdut.ru z0 z0 )
set dvt = ( $dvt MNH1 xdut.nn1 xdut.orn z0 z0 )
set dvt = ( $dvt MNH2 xdut.nn2 xdut.orn z0 z0 )
set dvt = ( $dvt MPNa xdut.rn0 xdut.ru vdd vdd )
set dvt = ( $dvt MPNb xdut.rn0 xdut.rd vdd vdd )
set dvt = ( $dvt MNR1 xdut.r1 xdut.rn0 z0 z0 )
set dvt = ( $dvt MPR1 xdut.r1 xdut.rn0 vdd vdd )
set dvt = ( $dvt MNR2 xdut.r2 xdut.r1 z0 z0 )
set dvt = ( $dvt MPR2 xdut.r2 xdut.r1 vdd vdd )
set dvt = ( $dvt MNR xdut.rst xdut.r2 z0 z0 )
set dvt = ( $dvt MPR xdut.rst xdut.r2 vdd vdd )
set dvt = ( $dvt MNOa xdut.orn xdut.ru z0 z0 )
set dvt = ( $dvt MNOb xdut.orn xdut.rd z0 z0 )
set dvt = ( $dvt MPOa xdut.no1 xdut.ru vdd vdd )
set dvt = ( $dvt MPOb xdut.orn xdut.rd xdut.no1 vdd )
set dvt = ( $dvt MPOc xdut.no2 xdut.rd vdd vdd )
set dvt = ( $dvt MPOd xdut.orn xdut.ru xdut.no2 vdd )
set dvt = ( $dvt MPH1 xdut.no1 xdut.rn0 vdd vdd )
set dvt = ( $dvt MPH2 xdut.no2 xdut.rn0 vdd vdd )
set dvt = ( $dvt MNO updn xdut.orn z0 z0 )
set dvt = ( $dvt MPO updn xdut.orn vdd vdd )
set dvt = ( $dvt MNFD1 xdut.fbd1 fb z0 z0 )
set dvt = ( $dvt MPFD1 xdut.fbd1 fb vdd vdd )
set dvt = ( $dvt MNFD2 xdut.fbd2 xdut.fbd1 z0 z0 )
set dvt = ( $dvt MPFD2 xdut.fbd2 xdut.fbd1 vdd vdd )
set dvt = ( $dvt MNFC z0 xdut.fbd2 z0 z0 )
let ndvw = 0
foreach dw $dvt
  let ndvw = ndvw + 1
end
let ndv = ndvw / 5
let dvm = vector(4) * 0
let dvi = vector(4) * 0
let ndvr = 0
compose eps values (-1000) (-500) (-200) (-100) (-50) (-10) (-5) (-2) 0 2 5 10 50 100 200 500 1000
compose tms values 5 5 5 5 5 2 2 2 2 2 2 2 5 5 5 5 5
let outs = eps * 0
let qs = eps * 0
let wid = vector(8)
* --- transfer sweep at 125 MHz: measured around the second ref edge (9.1 ns) ---
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tdv = 1.1e-9 + const.eps[$k] * 1e-12
  let tmv = const.tms[$k] * 1e-12
  alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pwr 8n ]
  tran 1p 11.6n 0 $&tmv
  let iu = -1e30
  let id = -1e30
  let qo = -1e30
  meas tran iu integ v(up) from=7.6n to=11.6n >> meas.log
  meas tran id integ v(dn) from=7.6n to=11.6n >> meas.log
  meas tran qo integ i(vout) from=7.6n to=11.6n >> meas.log
  if iu = -1e30 | id = -1e30 | qo = -1e30
    set fail = 1
  end
  let const.outs[$k] = (iu - id) / const.vs * 1e12
  let const.qs[$k] = qo * 1e15
  if $k = 8
    let t1 = -1e30
    let t2 = -1e30
    let t3 = -1e30
    let t4 = -1e30
    let t5 = -1e30
    let t6 = -1e30
    let t7 = -1e30
    let t8 = -1e30
    meas tran t1 when v(up)=$&const.hv rise=1 from=7.6n >> meas.log
    meas tran t2 when v(up)=$&const.hv fall=1 from=7.6n >> meas.log
    meas tran t3 when v(dn)=$&const.hv rise=1 from=7.6n >> meas.log
    meas tran t4 when v(dn)=$&const.hv fall=1 from=7.6n >> meas.log
    meas tran t5 when v(upb)=$&const.hv fall=1 from=7.6n >> meas.log
    meas tran t6 when v(upb)=$&const.hv rise=1 from=7.6n >> meas.log
    meas tran t7 when v(dnb)=$&const.hv fall=1 from=7.6n >> meas.log
    meas tran t8 when v(dnb)=$&const.hv rise=1 from=7.6n >> meas.log
    if t1 = -1e30 | t2 = -1e30 | t3 = -1e30 | t4 = -1e30
      set fail = 1
    end
    if t5 = -1e30 | t6 = -1e30 | t7 = -1e30 | t8 = -1e30
      set fail = 1
    end
    let const.wid[0] = (t2 - t1) * 1e12
    let const.wid[1] = (t4 - t3) * 1e12
    let const.wid[2] = abs(t3 - t1) * 1e12
    let const.wid[3] = abs(t4 - t2) * 1e12
    let const.wid[4] = abs(t5 - t1) * 1e12
    let const.wid[5] = abs(t6 - t2) * 1e12
    let const.wid[6] = abs(t7 - t3) * 1e12
    let const.wid[7] = abs(t8 - t4) * 1e12
    wrdata lock_waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(updn) v(xdut.rst)
  end
  * device voltages over this run: each device's four nets (dvt), the
  * worst |V| of each term into const.dvm (gs, gd, gb, ds), its device into const.dvi
  let z0 = 0*time
  let idv = 1
  while idv <= const.ndv
    let iw = 5*idv - 3
    set swd = "$&iw"
    let iw = iw + 1
    set swg = "$&iw"
    let iw = iw + 1
    set sws = "$&iw"
    let iw = iw + 1
    set swb = "$&iw"
    let vd_ = 0*time + 99
    let vd_ = v($dvt[$swd])
    let vg_ = 0*time + 99
    let vg_ = v($dvt[$swg])
    let vs_ = 0*time + 99
    let vs_ = v($dvt[$sws])
    let vb_ = 0*time + 99
    let vb_ = v($dvt[$swb])
    let w = vecmax(abs(vg_ - vs_))
    if w > const.dvm[0]
      let const.dvm[0] = w
      let const.dvi[0] = idv
    end
    let w = vecmax(abs(vg_ - vd_))
    if w > const.dvm[1]
      let const.dvm[1] = w
      let const.dvi[1] = idv
    end
    let w = vecmax(abs(vg_ - vb_))
    if w > const.dvm[2]
      let const.dvm[2] = w
      let const.dvi[2] = idv
    end
    let w = vecmax(abs(vd_ - vs_))
    if w > const.dvm[3]
      let const.dvm[3] = w
      let const.dvi[3] = idv
    end
    let idv = idv + 1
  end
  let const.ndvr = const.ndvr + 1
  setplot const
  destroy all
end
* --- fmax: +-200 ps at each frequency, measured over the third period ---
setplot const
compose fl values 500 1000 1500 2000
let fout = fl * 0
foreach k 0 1 2 3
  let pv = 1 / (const.fl[$k] * 1e6)
  let pw = pv / 2 - 100e-12
  let tav = 1.1e-9 + 1.5 * pv
  let tbv = tav + pv
  let tsv = tbv + 0.1e-9
  alter @vr[pulse] = [ 0 $&const.vs 1.1n 100p 100p $&pw $&pv ]
  foreach sg 1 -1
    let tdv = 1.1e-9 + $sg * 200e-12
    alter @vf[pulse] = [ 0 $&const.vs $&tdv 100p 100p $&const.pw $&const.pv ]
    tran 1p $&const.tsv 0 5p
    let iu = -1e30
    let id = -1e30
    meas tran iu integ v(up) from=$&const.tav to=$&const.tbv >> meas.log
    meas tran id integ v(dn) from=$&const.tav to=$&const.tbv >> meas.log
    if iu = -1e30 | id = -1e30
      set fail = 1
    end
    let const.fout[$k] = const.fout[$k] + $sg * (iu - id) / const.vs * 1e12
    * device voltages over this run: each device's four nets (dvt), the
    * worst |V| of each term into const.dvm (gs, gd, gb, ds), its device into const.dvi
    let z0 = 0*time
    let idv = 1
    while idv <= const.ndv
      let iw = 5*idv - 3
      set swd = "$&iw"
      let iw = iw + 1
      set swg = "$&iw"
      let iw = iw + 1
      set sws = "$&iw"
      let iw = iw + 1
      set swb = "$&iw"
      let vd_ = 0*time + 99
      let vd_ = v($dvt[$swd])
      let vg_ = 0*time + 99
      let vg_ = v($dvt[$swg])
      let vs_ = 0*time + 99
      let vs_ = v($dvt[$sws])
      let vb_ = 0*time + 99
      let vb_ = v($dvt[$swb])
      let w = vecmax(abs(vg_ - vs_))
      if w > const.dvm[0]
        let const.dvm[0] = w
        let const.dvi[0] = idv
      end
      let w = vecmax(abs(vg_ - vd_))
      if w > const.dvm[1]
        let const.dvm[1] = w
        let const.dvi[1] = idv
      end
      let w = vecmax(abs(vg_ - vb_))
      if w > const.dvm[2]
        let const.dvm[2] = w
        let const.dvi[2] = idv
      end
      let w = vecmax(abs(vd_ - vs_))
      if w > const.dvm[3]
        let const.dvm[3] = w
        let const.dvi[3] = idv
      end
      let idv = idv + 1
    end
    let const.ndvr = const.ndvr + 1
    setplot const
    destroy all
  end
end
* --- net charge in lock at code 15, out at 0.5, 0.9, 1.3 V ---
setplot const
compose vq values 0.5 0.9 1.3
let q15 = vq * 0
alter @vr[pulse] = [ 0 $&const.vs 1.1n 100p 100p $&const.pwr 8n ]
alter @vf[pulse] = [ 0 $&const.vs 1.1n 100p 100p $&const.pwr 8n ]
alter vicp0 dc = $&const.vs
alter vicp1 dc = $&const.vs
alter vicp2 dc = $&const.vs
alter vicp3 dc = $&const.vs
foreach k 0 1 2
  let vok = const.vq[$k]
  alter vout dc = $&vok
  tran 1p 15.6n 0 2p
  let qo = -1e30
  meas tran qo integ i(vout) from=7.6n to=15.6n >> meas.log
  if qo = -1e30
    set fail = 1
  end
  let const.q15[$k] = qo * 1e15
  * device voltages over this run: each device's four nets (dvt), the
  * worst |V| of each term into const.dvm (gs, gd, gb, ds), its device into const.dvi
  let z0 = 0*time
  let idv = 1
  while idv <= const.ndv
    let iw = 5*idv - 3
    set swd = "$&iw"
    let iw = iw + 1
    set swg = "$&iw"
    let iw = iw + 1
    set sws = "$&iw"
    let iw = iw + 1
    set swb = "$&iw"
    let vd_ = 0*time + 99
    let vd_ = v($dvt[$swd])
    let vg_ = 0*time + 99
    let vg_ = v($dvt[$swg])
    let vs_ = 0*time + 99
    let vs_ = v($dvt[$sws])
    let vb_ = 0*time + 99
    let vb_ = v($dvt[$swb])
    let w = vecmax(abs(vg_ - vs_))
    if w > const.dvm[0]
      let const.dvm[0] = w
      let const.dvi[0] = idv
    end
    let w = vecmax(abs(vg_ - vd_))
    if w > const.dvm[1]
      let const.dvm[1] = w
      let const.dvi[1] = idv
    end
    let w = vecmax(abs(vg_ - vb_))
    if w > const.dvm[2]
      let const.dvm[2] = w
      let const.dvi[2] = idv
    end
    let w = vecmax(abs(vd_ - vs_))
    if w > const.dvm[3]
      let const.dvm[3] = w
      let const.dvi[3] = idv
    end
    let idv = idv + 1
  end
  let const.ndvr = const.ndvr + 1
  setplot const
  destroy all
end
setplot const
if $fail = 1
  echo pfd bench: a measure did not run, no figures printed
  quit 1
end
* device voltages: every device's nets found, the check run after each run
let dvok = 1
if ndv ne 65
  let dvok = 0
end
if ndvr ne 28
  let dvok = 0
end
if vecmax(dvm) > 50
  let dvok = 0
end
if vecmin(dvm) <= 0
  let dvok = 0
end
if dvok = 0
  echo "ERROR: pfd bench: a device net of analog/pfd.spice was not found, or the device list or its check is short ($&ndv devices, $&ndvr runs); no figures printed"
  quit 1
end
* --- figures ---
let out0 = outs[8]
echo transfer: e_ps out_ps q_fc
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let ek = eps[$k]
  let ok = outs[$k]
  let qk = qs[$k]
  echo transfer: $&ek $&ok $&qk
end
* dead zone: largest |e| whose out(e) - out(0) misses e by more than 10%
let dz = 0
foreach k 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15 16
  let ek = eps[$k]
  let dev = abs(outs[$k] - out0 - ek)
  if dev > 0.1 * abs(ek)
    if abs(ek) > dz
      let dz = abs(ek)
    end
  end
end
* monotonic: out and q rise at every step
let mono = 1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let km = $k - 1
  if outs[$k] <= outs[km] | qs[$k] <= qs[km]
    let mono = 0
  end
end
* slopes near zero: successive points of -10 -5 -2 0 2 5 10
let gerrs = 0
let gp = 5
foreach k 6 7 8 9 10 11
  let sl = (outs[$k] - outs[gp]) / (eps[$k] - eps[gp])
  if abs(sl - 1) > gerrs
    let gerrs = abs(sl - 1)
  end
  let gp = $k
end
let gerrs = gerrs * 100
let slz = (outs[9] - outs[7]) / 4
* gain: slopes between successive points of -500 -200 -100 -50 0 50 100 200 500
let gerr = 0
let gp = 1
foreach k 2 3 4 8 12 13 14 15
  let sl = (outs[$k] - outs[gp]) / (eps[$k] - eps[gp])
  if abs(sl - 1) > gerr
    let gerr = abs(sl - 1)
  end
  let gp = $k
end
let gerr = gerr * 100
* pump charge: net charge in lock, slope at zero and far from it (fC/ps = 1000 uA)
let cq0 = abs(qs[8])
let csz = (qs[9] - qs[7]) / 4 * 1000
let csf = (qs[15] - qs[1]) / 1000 * 1000
if csf <= 0
  echo pfd bench: the pump charge does not rise with the phase error, no figures printed
  quit 1
end
let csr = csz / csf
let cgerr = 0
let gp = 5
foreach k 6 7 8 9 10 11
  let sl = (qs[$k] - qs[gp]) / (eps[$k] - eps[gp]) * 1000 / csf
  if abs(sl - 1) > cgerr
    let cgerr = abs(sl - 1)
  end
  let gp = $k
end
let cgerr = cgerr * 100
* fmax: 125 MHz from the transfer points +-200, then the list
let fm = 0
let go = 1
if abs(outs[14] - outs[2] - 400) <= 40
  let fm = 125
else
  let go = 0
end
foreach k 0 1 2 3
  let fk = fl[$k]
  let dk = fout[$k]
  echo fmax: f_mhz $&fk out_diff_ps $&dk
  if go = 1
    if abs(dk - 400) <= 40
      let fm = fk
    else
      let go = 0
    end
  end
end
let rp = wid[0]
if wid[1] < rp
  let rp = wid[1]
end
let wdf = abs(wid[0] - wid[1])
let sk = wid[2]
if wid[3] > sk
  let sk = wid[3]
end
let su = wid[4]
if wid[5] > su
  let su = wid[5]
end
let sd = wid[6]
if wid[7] > sd
  let sd = wid[7]
end
let offa = abs(out0)
let wu = wid[0]
let wd = wid[1]
echo "reset_pulse_ps = $&rp"
echo "up_pulse_ps = $&wu"
echo "dn_pulse_ps = $&wd"
echo "up_dn_width_diff_ps = $&wdf"
echo "up_dn_skew_ps = $&sk"
echo "up_upb_skew_ps = $&su"
echo "dn_dnb_skew_ps = $&sd"
echo "offset_abs_ps = $&offa"
echo "dead_zone_ps = $&dz"
echo "monotonic = $&mono"
echo "slope_zero = $&slz"
echo "gain_err_small_pct = $&gerrs"
echo "gain_err_pct = $&gerr"
echo "cp_q0_abs_fc = $&cq0"
echo "cp_slope_zero_ua = $&csz"
echo "cp_slope_far_ua = $&csf"
echo "cp_slope_ratio = $&csr"
echo "cp_gain_err_small_pct = $&cgerr"
echo "fmax_mhz = $&fm"
let q15a = q15[0]
let q15b = q15[1]
let q15c = q15[2]
let q15w = abs(q15a)
if abs(q15b) > q15w
  let q15w = abs(q15b)
end
if abs(q15c) > q15w
  let q15w = abs(q15c)
end
echo "q0_c15_0p5_fc = $&q15a"
echo "q0_c15_0p9_fc = $&q15b"
echo "q0_c15_1p3_fc = $&q15c"
echo "q0_c15_worst_fc = $&q15w"
let vgs = dvm[0]
let vgd = dvm[1]
let vgb = dvm[2]
let vds = dvm[3]
echo "vdev_pfd_gs_v = $&vgs"
echo "vdev_pfd_gd_v = $&vgd"
echo "vdev_pfd_gb_v = $&vgb"
echo "vdev_pfd_ds_v = $&vds"
let iw = 5 * dvi[0] - 4
set sw0 = "$&iw"
let iw = 5 * dvi[1] - 4
set sw1 = "$&iw"
let iw = 5 * dvi[2] - 4
set sw2 = "$&iw"
let iw = 5 * dvi[3] - 4
set sw3 = "$&iw"
echo device voltages: gs $dvt[$sw0] gd $dvt[$sw1] gb $dvt[$sw2] ds $dvt[$sw3]
.endc
.end
