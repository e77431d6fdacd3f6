* bias bench: output currents, supply current, start-up from en rising, off current
*
* Stimuli (bench only): supply {vdd}; en from a pulse source with a 100 ps edge
* through 1 kohm, rising at 20 ns. Each output sources into the receiving
* block's NMOS diode, modelled here as an nfet_01v8 diode of W/L = 4/1, through
* a 0 V source that reads its current.
*
* Figures:
*   i_cp_ua, i_vco_ua, i_cml_ua, i_div_ua, i_bi_ua, i_bq_ua, i_bib_ua, i_bqb_ua,
*   i_bfb_ua     each output's current at the end of the run (2 us), uA
*   i_bias_ua    total supply current then, uA (outputs included)
*   startup_ns   from en at half swing to the last time i_cp is below 90 % of
*                its final value, ns
*   settle_ns    from en at half swing to the last time i_cp is outside +-10 %
*                of its final value, ns
*   overshoot_pct  peak of i_cp above its final value, % of final
*   i_off_na     total supply current with en low (operating point), nA
*   v_diode_vco_v  load diode voltage at the 100 uA output (the headroom used)

.option method=trap

Vdd vdd 0 {vdd}
Ven en_s 0 dc 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Ren en_s en 1k

Xdut en o_cp o_vco o_cml o_div o_bi o_bq o_bib o_bqb o_bfb vdd 0 bias

Vm_cp o_cp d_cp 0
XL_cp d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_vco o_vco d_vco 0
XL_vco d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_cml o_cml d_cml 0
XL_cml d_cml d_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_div o_div d_div 0
XL_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_bi o_bi d_bi 0
XL_bi d_bi d_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_bq o_bq d_bq 0
XL_bq d_bq d_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_bib o_bib d_bib 0
XL_bib d_bib d_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_bqb o_bqb d_bqb 0
XL_bqb d_bqb d_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Vm_bfb o_bfb d_bfb 0
XL_bfb d_bfb d_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
* en low: operating point
op
let ioff = -i(vdd) * 1e9
set ioff = "$&ioff"
* start-up: en rises at 20 ns; 2 us run, fixed 0.5 ns maximum step
tran 0.1n 2u 0 0.5n
wrdata bias_startup.dat i(vm_cp) i(vm_vco) i(vm_cml) v(en)
let n = length(time)
let icp = i(vm_cp)
let fin = icp[n-1]
let below = icp lt (0.9 * fin)
let tlast = vecmax(time * below)
* time of en at half swing: the source edge starts at 20 ns, 100 ps long, RC 1 kohm x gate load
let half = v(en) ge (v(vdd) / 2)
let ten = vecmin(time + (1 - half))
let startup_ns = (tlast - ten) * 1e9
* settling: last time i_cp is outside +-10 % of its final value
let outside = abs(icp - fin) gt (0.1 * fin)
let tset = vecmax(time * outside)
let settle_ns = (tset - ten) * 1e9
let pk = vecmax(icp)
let overshoot_pct = 100 * (pk - fin) / fin
let i_cp_ua = icp[n-1] * 1e6
let iv = i(vm_vco)
let i_vco_ua = iv[n-1] * 1e6
let iv = i(vm_cml)
let i_cml_ua = iv[n-1] * 1e6
let iv = i(vm_div)
let i_div_ua = iv[n-1] * 1e6
let iv = i(vm_bi)
let i_bi_ua = iv[n-1] * 1e6
let iv = i(vm_bq)
let i_bq_ua = iv[n-1] * 1e6
let iv = i(vm_bib)
let i_bib_ua = iv[n-1] * 1e6
let iv = i(vm_bqb)
let i_bqb_ua = iv[n-1] * 1e6
let iv = i(vm_bfb)
let i_bfb_ua = iv[n-1] * 1e6
let iv = -i(vdd)
let i_bias_ua = iv[n-1] * 1e6
let iv = v(d_vco)
let v_diode_vco_v = iv[n-1]
print i_cp_ua
print i_vco_ua
print i_cml_ua
print i_div_ua
print i_bi_ua
print i_bq_ua
print i_bib_ua
print i_bqb_ua
print i_bfb_ua
print i_bias_ua
if fin > 1e-6
  print startup_ns
  print settle_ns
  print overshoot_pct
else
  echo "start-up failed: final i_cp below 1 uA"
end
let i_off_na = $ioff
print i_off_na
print v_diode_vco_v
.endc
.end
