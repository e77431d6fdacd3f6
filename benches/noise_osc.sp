noise_osc: the oscillator at one band and tuning voltage, with or without a train of small charge kicks into tp (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then parameter lines (band bits d0..d3, the tuning
* source vt_run, the kick train and the stop time), then this text.
*
* Circuit: as benches/osc.sp (the oscillator's characterisation): the vco
* with its coil, its tank loaded by the first divide-by-2 (div2_cml, ib_cml
* into its iref) and by the tank nets' 7.5 fF wire estimate; vtune driven
* as in the loop, by the tuning source through 100 ohm into the loop
* filter's input, the filter (cell lf) on vtune with its 30 fF wire; the
* oscillator's bias ib_vco through a PMOS mirror; ib_vco and ib_cml are the
* bias block's iref_vco and iref_cml currents at this corner
* (benches/noise_cp.sp's i_bias_vco_a and i_bias_cml_a: the loop's bias,
* not 100 and 50 uA); band code and en from
* sources through 1 kohm. The tank starts from .ic at its running mean
* level (vcm0, as osc.sp) +- 1 mV.
*
* Runs (one transient, trap, fixed step tstep):
*  - kick = 0: the frequency at vt_run (no kick), at a bias share ib_scale.
*  - kick = 1: the impulse-sensitivity run. From t_k0 on, a current pulse
*    of q_kick (w_kick wide between its 1 ps edges' mid-points) into tp
*    every t_kper = (m_kick + 0.618) t_osc, n_kick pulses in all (t_osc:
*    the period that a kick = 0 run of this deck at the same step measured
*    first): each pulse lands 0.618 of a cycle (the golden ratio's share)
*    later in the cycle than the one before, so the pulses spread evenly
*    over the cycle (model/noise.py checks the spread). Between two
*    pulses the oscillator runs m_kick cycles, in which its amplitude
*    settles back and its phase shows the step that the pulse made;
*    model/noise.py reads the steps from the zero crossings of v(tp)-v(tn).
*    The kicks alternate in sign, so that what the oscillator's own slow
*    drift adds to every step (the same for either sign) can be told from
*    the response (which changes sign with the kick).
*    The kick (q_kick = 10 fC, about 0.6 % of the tank's charge swing of
*    1.6 pC at slow) is small enough that the phase step is linear in it
*    (20 fC gave an ISF within 1 %).
* Writes noise_osc.txt (wrdata: time, v(tp), v(tn), v(vtune)).
* No figure is computed here; model/noise.py reads the file.

* The parameters come from model/noise.py, before this text: vt_run, d0..d3,
* kick, q_kick, w_kick, n_kick, m_kick, t_osc, t_k0, t_stop, tstep, ib_vco,
* ib_cml, ib_scale (the oscillator's bias current as a share of ib_vco).
.param t_kper={(m_kick + 0.618)*t_osc}
.param vcm0={1.03 + 0.8*(vdd - 1.8)}
.csparam t_stop={t_stop}
.csparam tstep={tstep}

Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Ibs nbp 0 {ib_vco*ib_scale}
XMbd nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbo iref nbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Iref2 vdd iref2 {ib_cml}
Ven en0 0 {vdd}
Ren en0 en 1k
Vt vt0 0 {vt_run}
Rt vt0 vt_src 100
Xlf vt_src vtune 0 lf
c_wire_vtune vtune 0 30f
Vb0 b00 0 {d0*vdd}
Vb1 b10 0 {d1*vdd}
Vb2 b20 0 {d2*vdd}
Vb3 b30 0 {d3*vdd}
Rb0 b00 band0 1k
Rb1 b10 band1 1k
Rb2 b20 band2 1k
Rb3 b30 band3 1k
* the kick train: q_kick a pulse into tp, the sign alternating (+ at the
* even kicks, - at the odd), n_kick/2 of each
Ikp 0 tp pulse(0 {kick*q_kick/w_kick} {t_k0} 1p 1p {w_kick - 1p} {2*t_kper} {n_kick/2})
Ikn tp 0 pulse(0 {kick*q_kick/w_kick} {t_k0 + t_kper} 1p 1p {w_kick - 1p} {2*t_kper} {n_kick/2})

Xvco tp tn vtune band0 band1 band2 band3 en iref vddv 0 vco
Xcoil tp tn 0 coil
Xdiv tp tn ip in qp qn iref2 vdd 0 div2_cml
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f

.ic v(tp)={vcm0 + 0.001} v(tn)={vcm0 - 0.001}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $&tstep $&t_stop 0 $&tstep
if length(time) < 100
  echo "ERROR: the transient stopped early"
  quit 1
end
wrdata noise_osc.txt v(tp) v(tn) v(vtune)
quit 0
.endc
.end
