Slorq quad bench: quadrature spacing of the four 2.0 GHz phase buffers
* Figure: quad.spacing_err_ps (the Slorq specification, section 4), from the
* post script meas.quad that signoff runs on the record this deck writes
* (quad.txt in the run folder, columns v(ph_i) v(ph_q) v(ph_ib) v(ph_qb));
* quad_period_ps is the mean period of I, which says the frequency reached.
* The deck itself prints no figure.
*
* Drive: the oscillator (cell vco with cell coil) at the band code and
* vtune set below. Its tank (tp, tn) clocks the quadrature div2_cml, whose
* I/IB/Q/QB outputs drive four cml2cmos phase buffers: I = buf(qi,qib),
* IB = buf(qib,qi), Q = buf(qq,qqb), QB = buf(qqb,qq). The I pair also
* clocks the second div2_cml, whose I pair drives the feedback cml2cmos
* into div8_tspc: the real next stages, as in analog/pll_analog.spice.
* Loads: each phase output carries 150 fF of clock spine (c_spine_*, plain
* capacitors: the estimated load of the lanes' spine, which is not part of
* this IP); the divider nets carry the wire loads of analog/pll_analog.spice
* (15 fF, 100 um each; tank lines and the second divider's I pair 7.5 fF,
* 50 um each); fb carries its
* 200 um wire (30 fF) and the pfd's fb input (estimated 5 fF: the gates of
* two 1 um devices with their wiring).
* Stimuli: supplies from {vdd}; bias currents from current sources into
* each iref pin (100 uA oscillator, 50 uA each divider and buffer, the
* currents of the bias block); band, enable and vtune from sources through
* resistors; rst_div released at 1 ns through 1 kohm with a 50 ps edge.
* Start: two short current pulses, both over by 120 ps. Iktank (0.5 mA for
* 50 ps, differential into the tank) starts the oscillator from its
* operating point; a differential .ic on the tank (0.1 V) was tried first
* and left a 55 mV offset on the divider's AC-coupled clock gates that
* decayed with a 3 to 4 ns time constant and moved the spacing error by
* more than 1 ps within a 4 to 12 ns record. Ikick (1 mA for 60 ps into
* the I output at 20 ps) sets the divider's start state, so that it starts
* at once and the same way in every run; in a nominal run at typical, I's
* first rising edge came at 0.43 ns with it and at 2.23 ns without it.
* Window: the AC-coupled inputs of the divider and the buffers settle with
* time constants of 2 to 4 ns after the start (common mode of the clock
* gates, offsets left by the divider's static start state). At typical,
* nominal devices, with the first cut of div2_cml and cml2cmos, run to
* 40 ns, the spacing error over 4 ns windows was
* 2.62, 1.09, 0.68, 0.58, 0.567, 0.559 ps for windows starting at 1, 5, 9,
* 13, 17, 21 ns and 0.551 ps at 33 ns; the 12 to 20 ns window gives 0.577
* ps. So the record is written from 12 ns to 20 ns: 16 periods of 2 GHz,
* 15 whole I-Q-IB-QB-I chains for meas.quad (at least 8 are required).
* With the self-biased phase buffers of analog/cml2cmos.spice (nominal,
* typical, a development copy of this deck) the 12 to 20 ns window gave
* 0.240 ps and a 20 to 28 ns window 0.149 ps: still settling by a tenth
* of a picosecond, small against the 4 ps rows.
* Run: 20 ns, trap, fixed 2 ps step (125 steps a 4 GHz cycle). The same
* run at a 1 ps step gave the same spacing errors to 0.001 ps.
* Mismatch: signoff sets MC_MM_SWITCH=1 and a seed in the header of each
* sample of the quadrature_mismatch row; the kit's devices then draw their
* own mismatch. This deck sets neither.
* Band code near 4.0 GHz at vtune 0.9 V at each corner, picked by the
* corner's supply (the one corner setting a deck sees as a parameter):
* 3 at 1.71 V (slow), 12 at 1.89 V (fast), 7 otherwise. benches/osc.sp
* gives 3.982 GHz (slow, band 3) and 3.998 GHz (fast, band 12) there;
* this bench's quad_period_ps is 500.57 (typical), 501.84 (slow) and
* 498.89 ps (fast): 3.996, 3.985 and 4.009 GHz at the tank.
.param vt=0.9
.param bandcode={vdd < 1.75 ? 3 : (vdd > 1.85 ? 12 : 7)}
.param b0={bandcode-2*floor(bandcode/2)}
.param b1={floor(bandcode/2)-2*floor(bandcode/4)}
.param b2={floor(bandcode/4)-2*floor(bandcode/8)}
.param b3={floor(bandcode/8)}
Vdd vdd 0 {vdd}
Ivco vdd ib_vco 100u
Icml vdd ib_cml 50u
Idiv vdd ib_div 50u
Ibi vdd ib_bi 50u
Ibib vdd ib_bib 50u
Ibq vdd ib_bq 50u
Ibqb vdd ib_bqb 50u
Ibfb vdd ib_bfb 50u
Ven en0 0 {vdd}
Ren en0 en_vco 1k
Vt vt0 0 {vt}
Rt vt0 vtune 1k
Vb0 b00 0 {b0*vdd}
Vb1 b10 0 {b1*vdd}
Vb2 b20 0 {b2*vdd}
Vb3 b30 0 {b3*vdd}
Rb0 b00 band0 1k
Rb1 b10 band1 1k
Rb2 b20 band2 1k
Rb3 b30 band3 1k
Vrst rst0 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rst0 rst_div 1k
Iktank tn tp pulse(0 0.5m 0 10p 10p 40p 1)
Ikick qi 0 pulse(0 1m 20p 20p 20p 60p 1)
* oscillator and coil
xvco tp tn vtune band0 band1 band2 band3 en_vco ib_vco vdd 0 vco
xcoil tp tn 0 coil
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f
* quadrature divider and phase buffers
xdivq tp tn qi qib qq qqb ib_cml vdd 0 div2_cml
xbi qi qib ph_i ib_bi vdd 0 cml2cmos
xbib qib qi ph_ib ib_bib vdd 0 cml2cmos
xbq qq qqb ph_q ib_bq vdd 0 cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd 0 cml2cmos
* feedback chain
xdivf qi qib fi fib fq fqb ib_div vdd 0 div2_cml
xbfb fi fib fck ib_bfb vdd 0 cml2cmos
xdiv8 fck fb rst_div vdd 0 div8_tspc
c_spine_i ph_i 0 150f
c_spine_q ph_q 0 150f
c_spine_ib ph_ib 0 150f
c_spine_qb ph_qb 0 150f
c_wire_qi qi 0 15f
c_wire_qib qib 0 15f
c_wire_qq qq 0 15f
c_wire_qqb qqb 0 15f
c_wire_fi fi 0 7.5f
c_wire_fib fib 0 7.5f
c_wire_fck fck 0 15f
c_wire_fb fb 0 30f
c_pfd_fb fb 0 5f
.control
set num_threads=1
option method=trap
tran 2p 20n 12n 2p
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(ph_i) v(ph_q) v(ph_ib) v(ph_qb)
.endc
.end
