* loop_behav: the Slorq loop closed on behavioural blocks around the real loop filter
*
* Blocks: behavioural PFD (XSPICE flip-flops with an AND reset of 100 ps),
* behavioural pump (a B-source current of Icp on UP, -Icp on DN), the lf
* subcircuit (kit resistors and MIM capacitors), a behavioural oscillator
* and a divide-by-32.  The oscillator is a phase integrator: node theta holds
* its excess phase in radians, d theta/dt = 2 pi KVCO (vtune - v0), so its
* frequency is f0 + KVCO (vtune - v0) with f0 = N fref: lock is at
* vtune = v0 = 0.9 V.  The divider output fb is a square wave of the
* oscillator phase divided by N: its phase in cycles is
* fref t + theta / (2 pi N).  The 4 GHz waveform itself is not drawn.
* The varactor's load on vtune is a capacitor c_load_varactor (estimate,
* see the header of analog/lf.spice).
*
* Start: vtune and the filter preset at v0, theta = -0.1 (2 pi N), so the
* divider lags the reference by a tenth of a reference period: the loop
* sees a reference phase step of 0.1 UI.  Phase error e = -theta/(2 pi N),
* printed as a share of the step.  Run 2.5 us with steps of at most 5 ps.
*
* Figures: locked_behav (final 32 reference cycles: mean oscillator
* frequency within 100 ppm of N fref and peak-to-peak phase error at most
* 20 ps), settle_us (last time |e| leaves 2 % of the step), overshoot_pct
* (largest excursion of e past zero, % of the step), and the filter values
* at the corner (from an AC analysis of a second lf instance, as in
* benches/lf.sp) with the bench's loop parameters, from which the post
* script benches/loop_behav_plot.py computes model/loop.py's step response.
* The bench entry runs it as post = "python3 benches/loop_behav_plot.py";
* it prints model_settle_us, model_overshoot_pct, settle_err_pct and
* overshoot_err_pct.
*
* KVCO = 120 MHz/V is the planning figure of analog/lf.spice.  The
* oscillator bench at the slow corner gives a local slope of 105 to 108
* MHz/V where bands 2 and 3 cross 4.0 GHz; change kvco here when the
* figures settle.
*
* Measured (signoff sim, schematic of lf): typical 502k time points, 13 s;
*   locked_behav = 1, settle_us = 0.989, overshoot_pct = 18.1;
*   model/loop.py on the same values: 0.987 us, 18.1 % (errors 0.2 %, 0.1 %).
*   slow: 1.087 us, 16.1 % (model 1.106 us, 16.1 %); fast: 0.857 us,
*   22.8 % (model 0.859 us, 22.8 %).

.param fref=125e6 nd=32 icp=200e-6 kvco=120e6 v0=0.9 cload=0.3e-12
.param step_ui=0.1 kedge=30
.csparam fref_c={fref} nd_c={nd} icp_c={icp} kvco_c={kvco} cload_c={cload} step_c={step_ui}

vsup vdd 0 {vdd}

* reference and divider output: the same edge shape, rising where the phase
* (in cycles) passes m + 1/2.  Both phases start at 1/4 plus their offset,
* so both start low and the reference's first edge (t = Tref/4) comes
* before the divider's (t = 0.35 Tref): the PFD starts in its lagging state.
bref ref 0 v = {vdd}/2*(1 + tanh(-{kedge}*sin(2*pi*({fref}*time + 0.25))))
bfb fb 0 v = {vdd}/2*(1 + tanh(-{kedge}*sin(2*pi*({fref}*time + 0.25 + v(theta)/(2*pi*{nd})))))

* PFD: two D flip-flops clocked by ref and fb, D high, reset by UP and DN
aadc [ref fb vdd] [dref dfb dhi] adc_thr
.model adc_thr adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1e-12 fall_delay=1e-12)
aup dhi dref null drst dup null dff_b
adn dhi dfb null drst ddn null dff_b
.model dff_b d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
arst [dup ddn] drst and_rst
.model and_rst d_and(rise_delay=100e-12 fall_delay=1e-12)
adac [dup ddn] [upa dna] dac_b
.model dac_b dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump: current into the filter node
bcp 0 cpout i = {icp}*(v(upa) - v(dna))

* loop filter (kit devices)
xlf cpout vtune 0 lf
c_load_varactor vtune 0 {cload}

* oscillator excess phase [rad]
cth theta 0 1
bth 0 theta i = 2*pi*{kvco}*(v(vtune) - {v0})

* phase error as a share of the step, and its magnitude
be e 0 v = -v(theta)/(2*pi*{nd})/{step_ui}
bea ea 0 v = abs(v(e))

* second filter instance for its element values at this corner (AC only)
iac 0 m_in dc 0 ac 1
xlfm m_in m_out 0 lf
rdcm m_in 0 1e12

.ic v(theta)={-step_ui*2*3.141592653589793*nd} v(cpout)={v0} v(vtune)={v0} v(xlf.n1)={v0}

.option method=trap

.control
set num_threads=1
option method=trap
option reltol=1e-4 vntol=1e-7
set wr_singlescale
set wr_vecnames

* ---- element values of the filter at this corner ----
ac lin 1 1e3 1e3
let ctot = -1 / (2*pi*1e3*imag(v(m_in)))
ac lin 1 10e6 10e6
let w = 2*pi*10e6
let vi = v(m_in)
let vn = v(xlfm.n1)
let vo = v(m_out)
let tau1 = imag(vi/vn) / w
let tau3 = imag(vi/vo) / w
let a11 = real(vn)
let a12 = real(vi)
let a13 = real(vo)
let a21 = imag(vn)
let a22 = imag(vi)
let a23 = imag(vo)
let b2 = -1/w
let b3 = ac1.ctot
let det = a11*(a22 - a23) - a12*(a21 - a23) + a13*(a21 - a22)
let c1 = (-a12*(b2 - a23*b3) + a13*(b2 - a22*b3)) / det
let c2 = (a11*(b2 - a23*b3) + a13*(a21*b3 - b2)) / det
let c3 = (a11*(a22*b3 - b2) - a12*(a21*b3 - b2)) / det
let r1 = tau1 / c1
let r3 = tau3 / c3
let okv = (det ne 0) & (c1 gt 0) & (c2 gt 0) & (c3 gt 0) & (r1 gt 0) & (r3 gt 0)
if okv
  let r1k = r1/1e3
  let c1p = c1*1e12
  let c2p = c2*1e12
  let r3k = r3/1e3
  let c3p = c3*1e12
  echo "lf_r1_kohm = $&r1k"
  echo "lf_c1_pf = $&c1p"
  echo "lf_c2_pf = $&c2p"
  echo "lf_r3_kohm = $&r3k"
  echo "lf_c3_pf = $&c3p"
  * values for the post script, one "key value" a line (SI units)
  echo "r1 $&r1" > loop_behav_params.txt
  echo "c1 $&c1" >> loop_behav_params.txt
  echo "c2 $&c2" >> loop_behav_params.txt
  echo "r3 $&r3" >> loop_behav_params.txt
  echo "c3 $&c3" >> loop_behav_params.txt
  echo "c_load $&cload_c" >> loop_behav_params.txt
  echo "icp $&icp_c" >> loop_behav_params.txt
  echo "kvco $&kvco_c" >> loop_behav_params.txt
  echo "n $&nd_c" >> loop_behav_params.txt
  echo "fref $&fref_c" >> loop_behav_params.txt
else
  echo "loop_behav: filter element extraction failed"
  quit 1
end

* ---- the loop ----
tran 1n 2.5u 0 5p uic
let tset = -1
let emin = 1e9
let emax_end = 1
let th_a = 0
let th_b = 1e9
let th_max = 1e9
let th_min = -1e9
meas tran tset when v(ea)=0.02 cross=last >> loop_behav_meas.txt
meas tran emin min v(e) >> loop_behav_meas.txt
meas tran emax_end max v(ea) from=2.2u to=2.5u >> loop_behav_meas.txt
meas tran th_a find v(theta) at=2.244u >> loop_behav_meas.txt
meas tran th_b find v(theta) at=2.5u >> loop_behav_meas.txt
meas tran th_max max v(theta) from=2.244u to=2.5u >> loop_behav_meas.txt
meas tran th_min min v(theta) from=2.244u to=2.5u >> loop_behav_meas.txt
* mean frequency offset over the final 32 cycles (ppm of N fref) and the
* peak-to-peak phase error over them (ps)
let fvco = nd_c*fref_c
let ppm = abs(th_b - th_a)/(2*pi*256e-9)/fvco*1e6
let ptp = (th_max - th_min)/(2*pi*fvco)*1e12
let locked = (ppm le 100) & (ptp le 20)
echo "lock_ppm = $&ppm"
echo "lock_ptp_ps = $&ptp"
echo "locked_behav = $&locked"
let settled = (tset gt 0) & (tset lt 2.2e-6) & (emax_end lt 0.02) & (emin lt 1e8)
if settled
  let ts_us = tset*1e6
  let os = 0
  if emin lt 0
    let os = -emin*100
  end
  echo "settle_us = $&ts_us"
  echo "overshoot_pct = $&os"
  echo "settle_s $&tset" >> loop_behav_params.txt
  echo "overshoot_pct $&os" >> loop_behav_params.txt
else
  echo "loop_behav: the phase error did not settle within 2.2 us"
end
echo "locked $&locked" >> loop_behav_params.txt
linearize v(vtune) v(e)
wrdata loop_behav.dat v(vtune) v(e)
quit 0
.endc
.end
