osc: LC oscillator tuning bench (16 band codes x vtune sweep)
* The oscillator (vco) with its coil, its tank loaded by the first
* divide-by-2 (div2_cml, 50 uA into its iref) and by the estimated wire
* capacitance of the tank nets (7.5 fF each: 50 um of wire from the coil
* to the oscillator and the first divider, the top level's estimate).
* Band codes and vtune come from sources through resistors; the 100 uA
* oscillator bias and the divider's 50 uA are bench current sources.
* Sweep: 16 band codes x 5 vtune points from vt_lo to vt_hi (0.25 V apart).
* Each point: operating point with a 2 mV differential imbalance on the
* tank (.ic; no other kick), then trap transient to t_stop with a fixed
* 4 ps max step (at least 55 steps a cycle up to 4.5 GHz); the frequency
* is the mean over 20 cycles of v(tp)-v(tn), from its first rising zero
* crossing after t_set = 5 ns (start-up took about 3.5 ns from the 2 mV
* imbalance in a single-point run). Every meas result is preset to an
* invalid value and checked; meas output goes to meas.log in the run
* folder, so that only the figures below are printed with " = ". If any
* point gives no frequency, no frequency figure is printed and an ERROR
* line says how many points failed.
* Run time at one corner on one core: 3.5 to 3.8 min (typical, fast).
*
* Figures (GHz, %, MHz/V, mA):
*   f_lo_ghz         lowest frequency over all bands at vt_lo or vt_hi
*   f_hi_ghz         highest frequency over all bands at vt_lo or vt_hi
*   overlap_min_pct  worst adjacent-band overlap, share of the narrower band
*   kvco_bNN_mhz_v   mean slope of band NN over vt_lo..vt_hi
*   fmin_bNN_ghz, fmax_bNN_ghz  band NN's range over the sweep
*   kvco4g_bNN_mhz_v, vt4g_bNN_v  local slope and vtune where band NN
*                    crosses 4.0 GHz (only bands that cross it)
*   i_vco_ma         oscillator supply current (band 8, vtune 0.9 V)
*   vamp_min_v       smallest single-ended peak amplitude at tp, all points
*   vcm_min_v, vcm_max_v  range of the mean level of tp over all points
* Data file osc_tuning.dat in the run folder: band vtune f_ghz a line.

.param vt_lo=0.4 vt_hi=1.4
.param t_set=5n t_stop=11.2n
.csparam vt_lo={vt_lo}
.csparam vt_hi={vt_hi}
.csparam t_set={t_set}
.csparam t_stop={t_stop}
.csparam vddc={vdd}

Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Iref vdd iref 100u
Iref2 vdd iref2 50u
Ven en0 0 {vdd}
Ren en0 en 1k
Vt vt0 0 0.9
Rt vt0 vtune 100
Vb0 b00 0 0
Vb1 b10 0 0
Vb2 b20 0 0
Vb3 b30 0 0
Rb0 b00 band0 1k
Rb1 b10 band1 1k
Rb2 b20 band2 1k
Rb3 b30 band3 1k

Xvco tp tn vtune band0 band1 band2 band3 en iref vddv 0 vco
Xcoil tp tn 0 coil
Xdiv tp tn ip in qp qn iref2 vdd 0 div2_cml
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f

.ic v(tp)=0.901 v(tn)=0.899

.control
set num_threads=1
option method=trap
let vlo = vt_lo
let vhi = vt_hi
let npt = 5
let nb = 16
let fv = vector(nb*npt)*0
let vv = vector(nb*npt)*0
let bv = vector(nb*npt)*0
let amp = vector(nb*npt)*0
let cmv = vector(nb*npt)*0
let ivco = 0
let bad = 0
set respl = $curplot
set s_k = "_mhz_v"
set s_f = "_ghz"
set s_v = "_v"
echo "band vtune_v f_ghz" > osc_tuning.dat
let code = 0
while code < nb
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter Vb0 dc = b0*vddc
  alter Vb1 dc = b1*vddc
  alter Vb2 dc = b2*vddc
  alter Vb3 dc = b3*vddc
  let k = 0
  while k < npt
    let vtn = vlo + (vhi - vlo)*k/(npt - 1)
    alter Vt dc = vtn
    tran 4p $&t_stop 0 4p
    set tpl = $curplot
    let vd = v(tp) - v(tn)
    let ta = -1
    let tb = -1
    let vmx = -1
    let vmn = -1
    let vav = -1
    let iav = 1
    meas tran ta when vd=0 rise=1 td=$&t_set >> meas.log
    meas tran tb when vd=0 rise=21 td=$&t_set >> meas.log
    meas tran vmx max v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran vmn min v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran vav avg v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran iav avg i(Vddv) from=$&t_set to=$&t_stop >> meas.log
    let fcur = 0
    if ta > 0
      if tb > ta
        let fcur = 20/(tb - ta)/1e9
      end
    end
    set fs = "$&fcur"
    set s_mx = "$&vmx"
    set s_mn = "$&vmn"
    set s_av = "$&vav"
    set s_iv = "$&iav"
    setplot $respl
    let idx = code*npt + k
    let fv[idx] = $fs
    let vv[idx] = vtn
    let bv[idx] = code
    if fv[idx] <= 0
      let bad = bad + 1
    end
    let fo = fv[idx]
    echo "$&code $&vtn $&fo" >> osc_tuning.dat
    destroy $tpl
    setplot $respl
    let amp[idx] = (($s_mx) - ($s_mn))/2
    let cmv[idx] = $s_av
    if code = 8
      if k = 2
        let ivco = -1*($s_iv)*1e3
      end
    end
    let k = k + 1
  end
  let code = code + 1
end

if bad > 0
  echo "ERROR: $&bad sweep points gave no frequency; no frequency figure printed"
else
  * per band: range, mean slope, 4.0 GHz crossing
  let flo = 1e9
  let fhi = 0
  let fbmin = vector(nb)*0
  let fbmax = vector(nb)*0
  let code = 0
  while code < nb
    let i0 = code*npt
    let i1 = code*npt + npt - 1
    let fa = fv[i0]
    let fb = fv[i1]
    let mn = fa
    let mx = fa
    let k = 1
    while k < npt
      let ff = fv[i0 + k]
      if ff < mn
        let mn = ff
      end
      if ff > mx
        let mx = ff
      end
      let k = k + 1
    end
    let fbmin[code] = mn
    let fbmax[code] = mx
    let ends = fa
    if fb < fa
      let ends = fb
    end
    if ends < flo
      let flo = ends
    end
    let ende = fa
    if fb > fa
      let ende = fb
    end
    if ende > fhi
      let fhi = ende
    end
    let kv = (fb - fa)*1e3/(vhi - vlo)
    let nn = code
    set bl = "b"
    if code < 10
      set bl = "b0"
    end
    echo "kvco_$bl$&nn$s_k = $&kv"
    echo "fmin_$bl$&nn$s_f = $&mn"
    echo "fmax_$bl$&nn$s_f = $&mx"
    let k = 0
    while k < npt - 1
      let fx = fv[i0 + k]
      let fy = fv[i0 + k + 1]
      let cross = 0
      if fx <= 4.0
        if fy > 4.0
          let cross = 1
        end
      end
      if fx >= 4.0
        if fy < 4.0
          let cross = 1
        end
      end
      if cross = 1
        let vx = vv[i0 + k]
        let vy = vv[i0 + k + 1]
        let v4 = vx + (4.0 - fx)*(vy - vx)/(fy - fx)
        let k4 = (fy - fx)*1e3/(vy - vx)
        echo "vt4g_$bl$&nn$s_v = $&v4"
        echo "kvco4g_$bl$&nn$s_k = $&k4"
      end
      let k = k + 1
    end
    let code = code + 1
  end
  * adjacent-band overlap as a share of the narrower band
  let ovmin = 1e9
  let code = 0
  while code < nb - 1
    let lo1 = fbmin[code]
    let hi1 = fbmax[code]
    let lo2 = fbmin[code + 1]
    let hi2 = fbmax[code + 1]
    let top = hi1
    if hi2 < hi1
      let top = hi2
    end
    let bot = lo1
    if lo2 > lo1
      let bot = lo2
    end
    let w1 = hi1 - lo1
    let w2 = hi2 - lo2
    let wn = w1
    if w2 < w1
      let wn = w2
    end
    let ov = 100*(top - bot)/wn
    if ov < ovmin
      let ovmin = ov
    end
    let code = code + 1
  end
  echo "f_lo_ghz = $&flo"
  echo "f_hi_ghz = $&fhi"
  echo "overlap_min_pct = $&ovmin"
end
let amin = amp[0]
let cmin = cmv[0]
let cmax = cmv[0]
let i = 1
while i < nb*npt
  if amp[i] < amin
    let amin = amp[i]
  end
  if cmv[i] < cmin
    let cmin = cmv[i]
  end
  if cmv[i] > cmax
    let cmax = cmv[i]
  end
  let i = i + 1
end
echo "i_vco_ma = $&ivco"
echo "vamp_min_v = $&amin"
echo "vcm_min_v = $&cmin"
echo "vcm_max_v = $&cmax"
.endc
.end
