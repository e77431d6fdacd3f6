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
* Runs (DC, and quasi-static sweeps):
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
* The sweeps are quasi-static transients, not `dc` sweeps: under the kit's
* HSPICE-compatibility mode (ngbehavior=hsa, as signoff runs its decks)
* ngspice solves every point of a `dc` sweep from scratch, and from scratch
* this circuit (the self-biased bias block, and the pump alone) never
* converges by plain Newton, so every one of the 3 x 141 points went through
* gmin stepping (121 s at fast against 7 s without hsa). vout's PWL climbs
* 10 mV a second with a corner at each of the 141 points (each a time
* point), so that each point starts from the last one; the capacitors'
* current at 10 mV/s is below 1e-13 A. With the tolerances below (the
* ramp's points converge less tightly than `dc`'s at the defaults: 6.6e-4
* relative there) every printed figure equals the `dc` sweep's at typical,
* slow and fast but the last digit of code 0's leakage (iup_c00_a,
* idn_c00_a, below 1 nA), the sweeps' currents within 7.5e-7 relative point
* by point at fast; the deck takes 16 / 13 / 22 s against 104 / 27 / 164 s
* at typical / slow / fast (the loop bench's runs, four decks at once).
* `linearize` gives the 141 points of the old sweep, index 70 at 0.9 V.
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

* dc 0.9 V for the operating points; the PWL (time k s, 0.20 + 0.01 k V,
* k = 0..140) for the quasi-static sweeps
Vout out 0 dc 0.9 pwl(
+ 0 0.20 1 0.21 2 0.22 3 0.23 4 0.24 5 0.25 6 0.26 7 0.27 8 0.28 9 0.29
+ 10 0.30 11 0.31 12 0.32 13 0.33 14 0.34 15 0.35 16 0.36 17 0.37 18 0.38 19 0.39
+ 20 0.40 21 0.41 22 0.42 23 0.43 24 0.44 25 0.45 26 0.46 27 0.47 28 0.48 29 0.49
+ 30 0.50 31 0.51 32 0.52 33 0.53 34 0.54 35 0.55 36 0.56 37 0.57 38 0.58 39 0.59
+ 40 0.60 41 0.61 42 0.62 43 0.63 44 0.64 45 0.65 46 0.66 47 0.67 48 0.68 49 0.69
+ 50 0.70 51 0.71 52 0.72 53 0.73 54 0.74 55 0.75 56 0.76 57 0.77 58 0.78 59 0.79
+ 60 0.80 61 0.81 62 0.82 63 0.83 64 0.84 65 0.85 66 0.86 67 0.87 68 0.88 69 0.89
+ 70 0.90 71 0.91 72 0.92 73 0.93 74 0.94 75 0.95 76 0.96 77 0.97 78 0.98 79 0.99
+ 80 1.00 81 1.01 82 1.02 83 1.03 84 1.04 85 1.05 86 1.06 87 1.07 88 1.08 89 1.09
+ 90 1.10 91 1.11 92 1.12 93 1.13 94 1.14 95 1.15 96 1.16 97 1.17 98 1.18 99 1.19
+ 100 1.20 101 1.21 102 1.22 103 1.23 104 1.24 105 1.25 106 1.26 107 1.27 108 1.28 109 1.29
+ 110 1.30 111 1.31 112 1.32 113 1.33 114 1.34 115 1.35 116 1.36 117 1.37 118 1.38 119 1.39
+ 120 1.40 121 1.41 122 1.42 123 1.43 124 1.44 125 1.45 126 1.46 127 1.47 128 1.48 129 1.49
+ 130 1.50 131 1.51 132 1.52 133 1.53 134 1.54 135 1.55 136 1.56 137 1.57 138 1.58 139 1.59
+ 140 1.60 )

Xdut up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd 0 cp

* Matrix solver KLU: the extracted pump's matrix factors faster than with
* Sparse 1.3 (typical: 33 against 57 s, the same printed figures).
.options klu
.option method=trap
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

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
  tran 1 140 0 1
  linearize v(out) i(vout)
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
tran 1 140 0 1
linearize v(out) i(vout)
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
