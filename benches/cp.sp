* cp bench: pump currents vs output voltage, UP/DN mismatch, tuning range, lock-like pulses, leakage, cal_hold
*
* Stimuli (bench only): supply {vdd}; iref 20 uA sourced into the pump's iref
* diode, as the bias block does; control inputs from DC sources through 1 kohm;
* up/upb/dn/dnb from pulse sources with 50 ps edges through 100 ohm (the PFD's
* output impedance), each line loaded with 7.5 fF, the wire estimate of the
* analog top for 50 um from pfd to cp. out is held by the source vout (swept
* 0.2 to 1.6 V, or held), which stands for the loop filter.
*
* The sweeps of vout are quasi-static transients, not `dc` sweeps (as in
* benches/char_cp.sp): under the kit's HSPICE-compatibility mode
* (ngbehavior=hsa, in which signoff runs its decks) ngspice solves every
* point of a `dc` sweep from scratch, and from scratch the pump does not
* converge by plain Newton, so every point went through gmin stepping (the
* bench at fast on the extracted pump: 3233 s in a whole CI run, 1061 s
* alone; with the ramps 138 s alone, every printed line the same at the
* three corners: docs/failures/layout-extracted-bench-time.md). vout's
* PWL climbs 10 mV in 100 s from 0.2 to 1.6 V with a corner at each of the
* 141 points (each a time point), so that each point starts from the last
* one; the capacitors' current on out at 0.1 mV/s is some 1e-17 A (at 10
* mV/s, as in char_cp.sp, it moved the 0.13 nA leakage by 2e-5 of
* itself). `linearize` gives the 141 points of the old grid (index 70 at
* 0.9 V), and vout is made their scale, so the curves' files hold vout and
* the current as before. The ramps run with tighter tolerances than
* ngspice's defaults (reltol 1e-8 for the curves, 1e-6 for the leakage and
* the hold, whose disabled pump has floating nodes), and with no
* truncation-error limit on the step (trtol 1e6: the PWL's corners and the
* 100 s limit set it, about 4.5 steps a point); at reltol 1e-6 the curves'
* figures moved in their sixth digit. The lock-like runs have ngspice's
* defaults, as before.
* The up/dn sources are pulse sources (their pulses make the lock-like
* runs), so a ramp would see their 8 ns train: while the ramps run each is
* parked at its state's level (its pulse's first level, its first edge at
* 1e6 s, after the ramp's 14000 s), and the lock-like runs get their pulse
* trains back, with vout's PWL made flat at the run's level. Leakage and
* hold read the same 0.2 to 1.6 V ramp (leakage over its points from 0.4
* to 1.4 V, indices 20 to 120).
*
* Figures (typical unless run otherwise):
*   i_up_ua, i_dn_ua      UP alone / DN alone current at vout = 0.9 V, code 8
*   mismatch_pct          |Iup - Idn| / mean at 0.9 V, code 8
*   vt_lo_v, vt_hi_v      lowest / highest vout with both currents within 10 %
*                         of their 0.9 V values, code 8 (contiguous from 0.9 V)
*   i_code1_ua            mean of Iup and Idn at 0.9 V, code 1
*   i_code15_ua           mean of Iup and Idn at 0.9 V, code 15
*   range_err_pct         the worst deviation of the UP and of the DN current
*                         from its own value at vout = 0.9 V, over vout 0.4 to
*                         1.4 V, as a share of that value, at codes 8 and 15
*                         (the specification's pump.range_err_pct)
* Every code's UP and DN currents at 0.9 V are echoed ("curve ..." lines).
*   q_net_fc              magnitude of the net charge into out per 8 ns cycle,
*                         up and dn pulsed together 150 ps wide at 125 MHz, code 8,
*                         vout = 0.9 V
*   q_net_worst_fc        the same, worst magnitude of vout = 0.4, 0.9 and 1.4 V
*   i_leak_na             worst |current| into out over vout 0.4 to 1.4 V with the
*                         pump idle (en high, up and dn low) or disabled (en low)
*   v_hold_v              out voltage that cal_hold holds (zero-current point)
*   i_hold_ua             least current that cal_hold drives toward v_hold_v at
*                         vout = 0.4 V and 1.4 V (its pull-in strength)
* Curves: cp_iv_{up,dn}_c{1,8,15}.dat (vout, current into out in A; DN negative).

* Matrix solver KLU: the extracted pump's matrix factors faster than with
* Sparse 1.3 (`signoff sim signoff/cp.toml pump --corner typical`, the two
* side by side: 168 s against 313 s, every printed figure the same).
.options klu
.option method=trap

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u

Ven en_s 0 dc {vdd}
Ren en_s en 1k
Vcal cal_s 0 dc 0
Rcal cal_s cal_hold 1k
Vb0 b0_s 0 dc 0
Rb0 b0_s icp0 1k
Vb1 b1_s 0 dc 0
Rb1 b1_s icp1 1k
Vb2 b2_s 0 dc 0
Rb2 b2_s icp2 1k
Vb3 b3_s 0 dc {vdd}
Rb3 b3_s icp3 1k

* up and dn pulses: 50 ps edges, 100 ps flat top (150 ps wide at half swing), 8 ns period
Vup up_s 0 dc 0 pulse(0 {vdd} 1n 50p 50p 100p 8n)
Rup up_s up 100
Vupb upb_s 0 dc {vdd} pulse({vdd} 0 1n 50p 50p 100p 8n)
Rupb upb_s upb 100
Vdn dn_s 0 dc 0 pulse(0 {vdd} 1n 50p 50p 100p 8n)
Rdn dn_s dn 100
Vdnb dnb_s 0 dc {vdd} pulse({vdd} 0 1n 50p 50p 100p 8n)
Rdnb dnb_s dnb 100
* wire estimates, 50 um each, pfd to cp
Cwup up 0 7.5f
Cwupb upb 0 7.5f
Cwdn dn 0 7.5f
Cwdnb dnb 0 7.5f

* dc 0.9 V for the operating point; the PWL (time 100 k s, 0.20 + 0.01 k V,
* k = 0..140) for the quasi-static sweeps
Vout out 0 dc 0.9 pwl(
+ 0 0.20 100 0.21 200 0.22 300 0.23 400 0.24 500 0.25 600 0.26 700 0.27 800 0.28 900 0.29
+ 1000 0.30 1100 0.31 1200 0.32 1300 0.33 1400 0.34 1500 0.35 1600 0.36 1700 0.37 1800 0.38 1900 0.39
+ 2000 0.40 2100 0.41 2200 0.42 2300 0.43 2400 0.44 2500 0.45 2600 0.46 2700 0.47 2800 0.48 2900 0.49
+ 3000 0.50 3100 0.51 3200 0.52 3300 0.53 3400 0.54 3500 0.55 3600 0.56 3700 0.57 3800 0.58 3900 0.59
+ 4000 0.60 4100 0.61 4200 0.62 4300 0.63 4400 0.64 4500 0.65 4600 0.66 4700 0.67 4800 0.68 4900 0.69
+ 5000 0.70 5100 0.71 5200 0.72 5300 0.73 5400 0.74 5500 0.75 5600 0.76 5700 0.77 5800 0.78 5900 0.79
+ 6000 0.80 6100 0.81 6200 0.82 6300 0.83 6400 0.84 6500 0.85 6600 0.86 6700 0.87 6800 0.88 6900 0.89
+ 7000 0.90 7100 0.91 7200 0.92 7300 0.93 7400 0.94 7500 0.95 7600 0.96 7700 0.97 7800 0.98 7900 0.99
+ 8000 1.00 8100 1.01 8200 1.02 8300 1.03 8400 1.04 8500 1.05 8600 1.06 8700 1.07 8800 1.08 8900 1.09
+ 9000 1.10 9100 1.11 9200 1.12 9300 1.13 9400 1.14 9500 1.15 9600 1.16 9700 1.17 9800 1.18 9900 1.19
+ 10000 1.20 10100 1.21 10200 1.22 10300 1.23 10400 1.24 10500 1.25 10600 1.26 10700 1.27 10800 1.28 10900 1.29
+ 11000 1.30 11100 1.31 11200 1.32 11300 1.33 11400 1.34 11500 1.35 11600 1.36 11700 1.37 11800 1.38 11900 1.39
+ 12000 1.40 12100 1.41 12200 1.42 12300 1.43 12400 1.44 12500 1.45 12600 1.46 12700 1.47 12800 1.48 12900 1.49
+ 13000 1.50 13100 1.51 13200 1.52 13300 1.53 13400 1.54 13500 1.55 13600 1.56 13700 1.57 13800 1.58 13900 1.59
+ 14000 1.60 )

Xdut up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd 0 cp

.control
set num_threads=1
set wr_singlescale
op
let vs = v(vdd)
set vsup = "$&vs"

* ---------- steady currents vs vout: every code 1 to 15; UP alone then DN alone ----------
* The code's bits come from the loop counter: bit k of code is floor(code / 2^k) mod 2.
* range_err_pct (the specification's pump.range_err_pct) is the worst deviation
* of the UP and of the DN current from its own value at vout = 0.9 V over vout
* 0.4 to 1.4 V (indices 20 to 120 of this grid), as a share of that value, at
* codes 8 and 15.
* Loop state lives in control variables (set), since each dc run makes a new
* plot and a vector (let) of the last plot is not seen from the next.
* the curves' ramps: tight tolerances; the time step is set by the PWL's
* corners and the 100 s limit alone (trtol: no truncation-error limit)
option reltol=1e-8 abstol=1e-15 vntol=1e-11 trtol=1e6
set rerr = 0
set code = 1
while $code <= 15
  let v0 = $vsup * ($code - 2 * floor($code / 2))
  let v1 = $vsup * (floor($code / 2) - 2 * floor($code / 4))
  let v2 = $vsup * (floor($code / 4) - 2 * floor($code / 8))
  let v3 = $vsup * floor($code / 8)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  * the direction by number (dsel 1: UP alone, 0: DN alone), not by
  * comparing the words up and dn: `if $dir = dn` reads up and dn as the
  * vectors v(up) and v(dn) where the current plot holds them, and a
  * linearized plot does not
  foreach dsel 1 0
    if $dsel = 1
      set dir = up
    else
      set dir = dn
    end
    * each up/dn source parked at its level (pulse's first level, first edge after the ramp)
    if $dsel = 1
      alter @vup[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
      alter @vupb[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
      alter @vdn[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
      alter @vdnb[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
    else
      alter @vup[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
      alter @vupb[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
      alter @vdn[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
      alter @vdnb[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
    end
    tran 100 14000 0 100
    linearize v(out) i(vout)
    let vo = v(out)
    setscale vo
    let iv = i(vout)
    if $dsel = 0
      let iv = -i(vout)
    end
    if $code = 1
      wrdata cp_iv_{$dir}_c{$code}.dat i(vout)
    end
    if $code = 8
      wrdata cp_iv_{$dir}_c{$code}.dat i(vout)
    end
    if $code = 15
      wrdata cp_iv_{$dir}_c{$code}.dat i(vout)
    end
    * index 70 is vout = 0.9 V on this grid
    let i09 = iv[70]
    let lo = 0.9
    let k = 70
    while k > 0
      let kk = k - 1
      if abs(iv[kk] - i09) > 0.1 * abs(i09)
        break
      end
      let lo = v(out)[kk]
      let k = kk
    end
    let hi = 0.9
    let k = 70
    while k < 140
      let kk = k + 1
      if abs(iv[kk] - i09) > 0.1 * abs(i09)
        break
      end
      let hi = v(out)[kk]
      let k = kk
    end
    * worst relative deviation over 0.4 to 1.4 V
    let dev = 0
    let k = 20
    while k <= 120
      let d = abs(iv[k] - i09) / abs(i09)
      if d > dev
        let dev = d
      end
      let k = k + 1
    end
    let devp = 100 * dev
    if $code = 8
      if devp > $rerr
        set rerr = "$&devp"
      end
    end
    if $code = 15
      if devp > $rerr
        set rerr = "$&devp"
      end
    end
    let i09u = i09 * 1e6
    set i09_{$dir}_{$code} = "$&i09u"
    set lo_{$dir}_{$code} = "$&lo"
    set hi_{$dir}_{$code} = "$&hi"
    echo "curve $dir code $code: I(0.9 V) $&i09u uA, within 10 % from $&lo V to $&hi V, worst deviation over 0.4 to 1.4 V $&devp %"
  end
  let cn = $code + 1
  set code = "$&cn"
end
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup

* ---------- leakage: idle (en high, up and dn low) and disabled (en low), code 8 ----------
* the leakage's and the hold's ramps: with the pump disabled some of its
* nodes float, and ngspice finds no operating point at the curves'
* tolerances
option reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1e6
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
alter @vup[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
alter @vupb[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
alter @vdn[pulse] = [ 0 0 1e6 50p 50p 100p 8n ]
alter @vdnb[pulse] = [ $vsup $vsup 1e6 50p 50p 100p 8n ]
* over vout 0.4 to 1.4 V: indices 20 to 120 of the ramp
tran 100 14000 0 100
linearize v(out) i(vout)
let ilk = i(vout)
let lk1 = vecmax(abs(ilk[20,120]))
set lk1 = "$&lk1"
alter ven dc = 0
tran 100 14000 0 100
linearize v(out) i(vout)
let ilk = i(vout)
let lk2 = vecmax(abs(ilk[20,120]))
set lk2 = "$&lk2"
alter ven dc = $vsup

* ---------- cal_hold: hold voltage and pull-in current ----------
alter vcal dc = $vsup
tran 100 14000 0 100
linearize v(out) i(vout)
let vo = v(out)
setscale vo
wrdata cp_hold.dat i(vout)
let ih = i(vout)
* zero crossing by linear interpolation (current falls from + at low vout to - at high vout)
let vh = -1
let k = 0
while k < 140
  let kk = k + 1
  if ih[k] >= 0
    if ih[kk] < 0
      let vh = v(out)[k] + 0.01 * ih[k] / (ih[k] - ih[kk])
    end
  end
  let k = kk
end
let ihmin = abs(ih[20])
if abs(ih[120]) < ihmin
  let ihmin = abs(ih[120])
end
set vh = "$&vh"
let ihmin = ihmin * 1e6
set ihmin = "$&ihmin"
alter vcal dc = 0

* ---------- lock-like pulses: up and dn together, 150 ps, 125 MHz, code 8 ----------
* at vout = 0.9 V (q_net_fc), then 0.4 V and 1.4 V (q_net_worst_fc takes the worst of the three)
* ngspice's default tolerances again, and the pulse trains back
option reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=7
alter @vup[pulse] = [ 0 $vsup 1n 50p 50p 100p 8n ]
alter @vupb[pulse] = [ $vsup 0 1n 50p 50p 100p 8n ]
alter @vdn[pulse] = [ 0 $vsup 1n 50p 50p 100p 8n ]
alter @vdnb[pulse] = [ $vsup 0 1n 50p 50p 100p 8n ]
set qw = 0
foreach vo 0.9 0.4 1.4
  alter vout dc = $vo
  * vout held at the run's level (its PWL made flat)
  alter @vout[pwl] = [ 0 $vo 1 $vo ]
  tran 5p 41n 0 5p
  * integral of the current into out over the last whole cycle, 33 to 41 ns
  let win = time ge 33e-9
  let qint = integ(i(vout) * win)
  let qn = qint[length(qint) - 1] * 1e15
  let qf = abs(qn)
  if $vo = 0.9
    set qf = "$&qf"
    wrdata cp_lock_iout.dat i(vout)
  end
  if qf > $qw
    set qw = "$&qf"
  end
  echo "signed net charge into out per cycle at vout $vo V (positive: sourced) $&qn fC"
end
alter vout dc = 0.9

* ---------- figures ----------
let i_up_ua = $i09_up_8
let i_dn_ua = $i09_dn_8
print i_up_ua
print i_dn_ua
let mismatch_pct = 200 * abs(i_up_ua - i_dn_ua) / (i_up_ua + i_dn_ua)
print mismatch_pct
let vt_lo_v = $lo_up_8
if $lo_dn_8 > vt_lo_v
  let vt_lo_v = $lo_dn_8
end
let vt_hi_v = $hi_up_8
if $hi_dn_8 < vt_hi_v
  let vt_hi_v = $hi_dn_8
end
print vt_lo_v
print vt_hi_v
let i_code1_ua = ($i09_up_1 + $i09_dn_1) / 2
let i_code15_ua = ($i09_up_15 + $i09_dn_15) / 2
print i_code1_ua
print i_code15_ua
let range_err_pct = $rerr
print range_err_pct
let mm1 = 200 * abs($i09_up_1 - $i09_dn_1) / ($i09_up_1 + $i09_dn_1)
let mm15 = 200 * abs($i09_up_15 - $i09_dn_15) / ($i09_up_15 + $i09_dn_15)
echo "mismatch at code 1: $&mm1 %, at code 15: $&mm15 %"
let q_net_fc = $qf
print q_net_fc
let q_net_worst_fc = $qw
print q_net_worst_fc
let i_leak_na = $lk1 * 1e9
if $lk2 * 1e9 > i_leak_na
  let i_leak_na = $lk2 * 1e9
end
print i_leak_na
echo "idle leakage $lk1 A, disabled leakage $lk2 A"
if $vh > 0
  let v_hold_v = $vh
  print v_hold_v
end
let i_hold_ua = $ihmin
print i_hold_ua
.endc
.end
