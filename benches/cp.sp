* cp bench: pump currents vs output voltage, UP/DN mismatch, tuning range, lock-like pulses, leakage, cal_hold
*
* Stimuli (bench only): supply {vdd}; iref 20 uA sourced into the pump's iref
* diode, as the bias block does; control inputs from DC sources through 1 kohm;
* up/upb/dn/dnb from pulse sources with 50 ps edges through 100 ohm (the PFD's
* output impedance), each line loaded with 7.5 fF, the wire estimate of the
* analog top for 50 um from pfd to cp. out is held by the source vout (swept
* 0.2 to 1.6 V), which stands for the loop filter.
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

Vout out 0 dc 0.9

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
  foreach dir up dn
    if $dir = up
      alter vup dc = $vsup
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $vsup
    else
      alter vup dc = 0
      alter vupb dc = $vsup
      alter vdn dc = $vsup
      alter vdnb dc = 0
    end
    dc vout 0.2 1.6 0.01
    let iv = i(vout)
    if $dir = dn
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
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = 0
alter vdnb dc = $vsup
dc vout 0.4 1.4 0.01
let lk1 = vecmax(abs(i(vout)))
set lk1 = "$&lk1"
alter ven dc = 0
dc vout 0.4 1.4 0.01
let lk2 = vecmax(abs(i(vout)))
set lk2 = "$&lk2"
alter ven dc = $vsup

* ---------- cal_hold: hold voltage and pull-in current ----------
alter vcal dc = $vsup
dc vout 0.2 1.6 0.01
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
set qw = 0
foreach vo 0.9 0.4 1.4
  alter vout dc = $vo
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
