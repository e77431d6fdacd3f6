char_cp: pump currents of every code at vout = 0.9 V, and the hold voltage (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that signoff
* names: it puts the corner's models ($SIGNOFF_HEADER) and the leaf blocks
* ($SIGNOFF_NETLIST) after this title line.
*
* Circuit: the pump (analog/cp.spice) as in benches/cp.sp: supply {vdd}; its
* iref fed by the bias block (analog/bias.spice, enabled through 1 kohm) at
* the same corner, its 20 uA output leg into the pump's iref diode as in
* analog/pll_analog.spice (with that line's 15 fF wire estimate), so that the
* per-code currents are those of the loop (20.33 / 17.34 / 24.63 uA into the
* pump's diode at typical / slow / fast, iref_a); the bias outputs that
* this deck does not use go to diode loads sized as their blocks' iref
* diodes (each output then sits near the voltage its block gives it); the
* control inputs (icp0..3, en, cal_hold) from DC sources through 1 kohm; up,
* upb, dn, dnb from DC sources through 100 ohm (the PFD's output impedance),
* each line loaded with the 7.5 fF wire estimate of the analog top; out held
* by the source vout, which stands for the loop filter.
*
* Runs (DC only):
*  - for every code 0..15: operating point with UP alone (up high, upb low,
*    dn low, dnb high) and with DN alone, vout = 0.9 V. The current into out
*    (the source's current, sign taken so that both print as magnitudes)
*    is the code's UP and DN current;
*  - code 8, UP alone and DN alone, vout swept 0.2 to 1.6 V in 10 mV steps:
*    the compliance range, the vout span about 0.9 V, contiguous from it,
*    in which both currents stay within 10 % of their 0.9 V values (as
*    benches/cp.sp's vt_lo_v and vt_hi_v);
*  - cal_hold high (code 8, no pulse): vout swept 0.2 to 1.6 V in 10 mV
*    steps; the hold voltage is the zero crossing of the current into out
*    (linear interpolation), as in benches/cp.sp (v_hold_v).
* Prints iref_a (A: the bias block's current into the pump's iref, first
* operating point), iup_cNN_a and idn_cNN_a (A, NN = 00..15, magnitudes,
* positive for the direction each path drives), v_lo_v and v_hi_v (V, the
* compliance range), v_hold_v (V) and i_hold_a (A: the lesser current that
* the hold drives toward v_hold_v at vout = 0.4 and 1.4 V). A hold current
* with no zero crossing in the sweep prints an ERROR line and exits with
* status 1.

Vdd vdd 0 {vdd}
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_cp ib_cp 0 15f
* reads the pump's bias current (0 V)
Vmref ib_cp iref 0
* unused bias outputs: diode loads as the receiving blocks' iref diodes
* (vco W/L 20/0.5, div2_cml 4/0.5, cml2cmos 4/2)
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
Vb3 b3_s 0 dc 0
Rb3 b3_s icp3 1k

Vup up_s 0 dc 0
Rup up_s up 100
Vupb upb_s 0 dc {vdd}
Rupb upb_s upb 100
Vdn dn_s 0 dc 0
Rdn dn_s dn 100
Vdnb dnb_s 0 dc {vdd}
Rdnb dnb_s dnb 100
Cwup up 0 7.5f
Cwupb upb 0 7.5f
Cwdn dn 0 7.5f
Cwdnb dnb 0 7.5f

Vout out 0 dc 0.9

Xdut up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd 0 cp

.option method=trap

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let iref0 = i(vmref)
echo "iref_a = $&iref0"
setplot const
destroy op1
foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $k
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vb0 dc = $&b0*$vsup
  alter vb1 dc = $&b1*$vsup
  alter vb2 dc = $&b2*$vsup
  alter vb3 dc = $&b3*$vsup
  * UP alone: the pump sources current into out, which flows into the
  * source's + terminal: i(vout) > 0
  alter vup dc = $vsup
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vsup
  op
  let iu = i(vout)
  set s_iu = "$&iu"
  setplot const
  destroy all
  * DN alone: the pump sinks current from out: i(vout) < 0
  alter vup dc = 0
  alter vupb dc = $vsup
  alter vdn dc = $vsup
  alter vdnb dc = 0
  op
  let id = -i(vout)
  set s_id = "$&id"
  setplot const
  destroy all
  echo "iup_c{$k}_a = $s_iu"
  echo "idn_c{$k}_a = $s_id"
end

* ---------- compliance: code 8, UP alone then DN alone, vout 0.2 to 1.6 V ----------
* the range about 0.9 V (index 70 of the sweep) in which the current stays
* within 10 % of its 0.9 V value, contiguous from 0.9 V, as benches/cp.sp
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
let cmlo = 0
let cmhi = 2
* dir 1: UP alone, 0: DN alone
foreach dir 1 0
  if $dir = 1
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
  let iv = abs(i(vout))
  let vo = v(out)
  let i09 = iv[70]
  let lo = vo[70]
  let k = 70
  while k > 0
    let kk = k - 1
    if abs(iv[kk] - i09) > 0.1 * i09
      break
    end
    let lo = vo[kk]
    let k = kk
  end
  let hi = vo[70]
  let k = 70
  while k < 140
    let kk = k + 1
    if abs(iv[kk] - i09) > 0.1 * i09
      break
    end
    let hi = vo[kk]
    let k = kk
  end
  set s_lo = "$&lo"
  set s_hi = "$&hi"
  setplot const
  if $s_lo > cmlo
    let cmlo = $s_lo
  end
  if $s_hi < cmhi
    let cmhi = $s_hi
  end
end
echo "v_lo_v = $&cmlo"
echo "v_hi_v = $&cmhi"
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = 0
alter vdnb dc = $vsup

* ---------- cal_hold: hold voltage (code 8, no pulse) ----------
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = 0
alter vdnb dc = $vsup
alter vcal dc = $vsup
dc vout 0.2 1.6 0.01
let ih = i(vout)
let vo = v(out)
let vh = -1
let k = 0
while k < 140
  let kk = k + 1
  if ih[k] >= 0
    if ih[kk] < 0
      let vh = vo[k] + (vo[kk] - vo[k]) * ih[k] / (ih[k] - ih[kk])
    end
  end
  let k = kk
end
if vh < 0
  echo "ERROR: the hold current has no zero crossing from 0.2 to 1.6 V"
  quit 1
end
* the hold's pull-in: the lesser current it drives toward v_hold_v at 0.4 V
* and at 1.4 V (indices 20 and 120 of the sweep), as benches/cp.sp i_hold_ua
let ihm = abs(ih[20])
if abs(ih[120]) < ihm
  let ihm = abs(ih[120])
end
echo "v_hold_v = $&vh"
echo "i_hold_a = $&ihm"
quit 0
.endc
.end
