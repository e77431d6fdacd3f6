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
* folder, so that only the figures below are printed with " = ". A point
* that gives no frequency is written to osc_tuning.dat with f_ghz 0, and
* an ERROR line says how many points failed.
* Run time at one corner on one core: 3.5 to 3.8 min (typical, fast).
*
* Figures printed by this deck (mA, V):
*   i_vco_ma         oscillator supply current (band 8, vtune 0.9 V)
*   vamp_min_v       smallest single-ended peak amplitude at tp, all points
*   vcm_min_v, vcm_max_v  range of the mean level of tp over all points
* The tuning figures (f_lo_ghz, f_hi_ghz, overlap_min_pct, worst_pair_band,
* kvco_bNN_mhz_v, fmin_bNN_ghz, fmax_bNN_ghz, vt4g_bNN_v, kvco4g_bNN_mhz_v,
* monotonic) are not computed here: signoff runs
* "python3 -m meas.osc osc_tuning.dat" as this bench's post script, which
* reads the data file from the run folder ($SIGNOFF_DIR) and defines them
* (see meas/osc.py). It fails, printing no figure, on a table with a
* 0 GHz point, a missing band or a short sweep, so a point that failed to
* measure fails the run.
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
let amp = vector(nb*npt)*0
let cmv = vector(nb*npt)*0
let ivco = 0
let bad = 0
set respl = $curplot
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
  echo "ERROR: $&bad sweep points gave no frequency (written as 0 GHz in osc_tuning.dat)"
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
