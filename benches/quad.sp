Slorq quad bench: quadrature spacing of the four 2.0 GHz phase buffers
* Figure: quad.spacing_err_ps (the Slorq specification, section 4), from the
* post script meas.quad that signoff runs on the record this deck writes
* (quad.txt in the run folder, columns v(ph_i) v(ph_q) v(ph_ib) v(ph_qb));
* quad_period_ps is the mean period of I, which says the frequency reached.
* The deck itself prints the device voltages (V): vgs_div2_v, vgd_div2_v,
* vgb_div2_v, vds_div2_v, the largest |V| between gate and source, gate and
* drain, gate and bulk, drain and source of any MOSFET of the two div2_cml
* over the record (12 to 20 ns, every net saved); vgs_buf_v ... the same
* over the five cml2cmos; vgs_div8_v ... over div8_tspc. Each is a running
* maximum over the devices, then its largest value over the record.
* The lines list each device's terminal nets as analog/div2_cml.spice,
* cml2cmos.spice and div8_tspc.spice have them: a net renamed or gone there
* makes this deck fail (no such vector), and a device added there is not
* covered until its pairs are added here.
* Device rating: 1.95 V for the kit's 1.8 V devices (sky130_fd_pr__nfet_01v8,
* pfet_01v8), from SkyWater's SKY130 device documentation, which gives it
* as the range in which the SPICE models are valid ("Operating Voltages
* where SPICE models are valid"), not as a reliability limit, as
* benches/osc.sp and benches/div.sp hold it; the kit's files on this machine give no such
* maximum (its circuit-validity model file, libs.tech/openlane/cvc/models,
* lists Vgs = Vds = 1.8 V, checked there against a 1.8 V supply). This deck
* prints the figures and judges none (see docs/failures/device-voltage-beyond-rails.md).
*
* Drive: the oscillator (cell vco with cell coil) at the band code and
* vtune set below. Its tank (tp, tn) clocks the quadrature div2_cml, whose
* I/IB/Q/QB outputs drive four cml2cmos phase buffers: I = buf(qi,qib),
* IB = buf(qib,qi), Q = buf(qq,qqb), QB = buf(qqb,qq). The I pair also
* clocks the second div2_cml (its loads rl = 4.5 um, as in the analog top), whose I pair drives the feedback cml2cmos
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
* With the phase buffers of analog/cml2cmos.spice as they are now (the
* input pair and one self-biased inverter; nominal, typical, a development
* copy of this deck run from 20 to 28 ns) the 12 to 20 ns window gives
* 0.296 ps and the 20 to 28 ns window 0.081 ps: still settling by about
* 0.2 ps, small against the 4 ps rows (the buffers before gave 0.240 and
* 0.149 ps).
* Run: 20 ns, trap, fixed 2 ps step (125 steps a 4 GHz cycle). The same
* run at a 1 ps step gave the same spacing errors to 0.001 ps.
* Mismatch: signoff sets MC_MM_SWITCH=1 and a seed in the header of each
* sample of the quadrature_mismatch row; the kit's devices then draw their
* own mismatch. This deck sets neither.
* Band code near 4.0 GHz at vtune 0.9 V at each corner, picked by the
* corner's supply (the one corner setting a deck sees as a parameter):
* 3 at 1.71 V (slow), 12 at 1.89 V (fast), 7 otherwise. benches/osc.sp
* gave 3.982 GHz (slow, band 3) and 3.998 GHz (fast, band 12) there when
* these bands were picked;
* this bench's quad_period_ps is 501.90 (typical), 505.36 (slow) and
* 497.92 ps (fast): 3.985, 3.957 and 4.017 GHz at the tank (the
* oscillator and the blocks as in the working tree of this run).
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
xdivf qi qib fi fib fq fqb ib_div vdd 0 div2_cml rl=4.5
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
* the two div2_cml (34 MOSFETs): each terminal pair once
let mx_gs = 0*time
let mx_gs = 0.5*(mx_gs + abs(v(ib_cml)) + abs(mx_gs - abs(v(ib_cml))))
let mx_gs = 0.5*(mx_gs + abs(v(ib_div)) + abs(mx_gs - abs(v(ib_div))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.dgn)) + abs(mx_gs - abs(v(xdivf.dgn))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.dgp)) + abs(mx_gs - abs(v(xdivf.dgp))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.dgn)) + abs(mx_gs - abs(v(xdivq.dgn))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.dgp)) + abs(mx_gs - abs(v(xdivq.dgp))))
let mx_gs = 0.5*(mx_gs + abs(v(fi)-v(xdivf.mb)) + abs(mx_gs - abs(v(fi)-v(xdivf.mb))))
let mx_gs = 0.5*(mx_gs + abs(v(fi)-v(xdivf.sa)) + abs(mx_gs - abs(v(fi)-v(xdivf.sa))))
let mx_gs = 0.5*(mx_gs + abs(v(fib)-v(xdivf.mb)) + abs(mx_gs - abs(v(fib)-v(xdivf.mb))))
let mx_gs = 0.5*(mx_gs + abs(v(fib)-v(xdivf.sa)) + abs(mx_gs - abs(v(fib)-v(xdivf.sa))))
let mx_gs = 0.5*(mx_gs + abs(v(fq)-v(xdivf.ma)) + abs(mx_gs - abs(v(fq)-v(xdivf.ma))))
let mx_gs = 0.5*(mx_gs + abs(v(fq)-v(xdivf.sb)) + abs(mx_gs - abs(v(fq)-v(xdivf.sb))))
let mx_gs = 0.5*(mx_gs + abs(v(fqb)-v(xdivf.ma)) + abs(mx_gs - abs(v(fqb)-v(xdivf.ma))))
let mx_gs = 0.5*(mx_gs + abs(v(fqb)-v(xdivf.sb)) + abs(mx_gs - abs(v(fqb)-v(xdivf.sb))))
let mx_gs = 0.5*(mx_gs + abs(v(qi)-v(xdivq.mb)) + abs(mx_gs - abs(v(qi)-v(xdivq.mb))))
let mx_gs = 0.5*(mx_gs + abs(v(qi)-v(xdivq.sa)) + abs(mx_gs - abs(v(qi)-v(xdivq.sa))))
let mx_gs = 0.5*(mx_gs + abs(v(qib)-v(xdivq.mb)) + abs(mx_gs - abs(v(qib)-v(xdivq.mb))))
let mx_gs = 0.5*(mx_gs + abs(v(qib)-v(xdivq.sa)) + abs(mx_gs - abs(v(qib)-v(xdivq.sa))))
let mx_gs = 0.5*(mx_gs + abs(v(qq)-v(xdivq.ma)) + abs(mx_gs - abs(v(qq)-v(xdivq.ma))))
let mx_gs = 0.5*(mx_gs + abs(v(qq)-v(xdivq.sb)) + abs(mx_gs - abs(v(qq)-v(xdivq.sb))))
let mx_gs = 0.5*(mx_gs + abs(v(qqb)-v(xdivq.ma)) + abs(mx_gs - abs(v(qqb)-v(xdivq.ma))))
let mx_gs = 0.5*(mx_gs + abs(v(qqb)-v(xdivq.sb)) + abs(mx_gs - abs(v(qqb)-v(xdivq.sb))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.ckni)-v(xdivf.tm)) + abs(mx_gs - abs(v(xdivf.ckni)-v(xdivf.tm))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.ckni)-v(xdivf.ts)) + abs(mx_gs - abs(v(xdivf.ckni)-v(xdivf.ts))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.ckpi)-v(xdivf.tm)) + abs(mx_gs - abs(v(xdivf.ckpi)-v(xdivf.tm))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivf.ckpi)-v(xdivf.ts)) + abs(mx_gs - abs(v(xdivf.ckpi)-v(xdivf.ts))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.ckni)-v(xdivq.tm)) + abs(mx_gs - abs(v(xdivq.ckni)-v(xdivq.tm))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.ckni)-v(xdivq.ts)) + abs(mx_gs - abs(v(xdivq.ckni)-v(xdivq.ts))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.ckpi)-v(xdivq.tm)) + abs(mx_gs - abs(v(xdivq.ckpi)-v(xdivq.tm))))
let mx_gs = 0.5*(mx_gs + abs(v(xdivq.ckpi)-v(xdivq.ts)) + abs(mx_gs - abs(v(xdivq.ckpi)-v(xdivq.ts))))
let mx_gd = 0*time
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.dgn)) + abs(mx_gd - abs(v(xdivf.dgn))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.dgp)) + abs(mx_gd - abs(v(xdivf.dgp))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.dgn)) + abs(mx_gd - abs(v(xdivq.dgn))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.dgp)) + abs(mx_gd - abs(v(xdivq.dgp))))
let mx_gd = 0.5*(mx_gd + abs(v(fi)-v(fib)) + abs(mx_gd - abs(v(fi)-v(fib))))
let mx_gd = 0.5*(mx_gd + abs(v(fi)-v(fq)) + abs(mx_gd - abs(v(fi)-v(fq))))
let mx_gd = 0.5*(mx_gd + abs(v(fi)-v(fqb)) + abs(mx_gd - abs(v(fi)-v(fqb))))
let mx_gd = 0.5*(mx_gd + abs(v(fib)-v(fq)) + abs(mx_gd - abs(v(fib)-v(fq))))
let mx_gd = 0.5*(mx_gd + abs(v(fib)-v(fqb)) + abs(mx_gd - abs(v(fib)-v(fqb))))
let mx_gd = 0.5*(mx_gd + abs(v(fq)-v(fqb)) + abs(mx_gd - abs(v(fq)-v(fqb))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_cml)-v(xdivq.tm)) + abs(mx_gd - abs(v(ib_cml)-v(xdivq.tm))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_cml)-v(xdivq.ts)) + abs(mx_gd - abs(v(ib_cml)-v(xdivq.ts))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_div)-v(xdivf.tm)) + abs(mx_gd - abs(v(ib_div)-v(xdivf.tm))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_div)-v(xdivf.ts)) + abs(mx_gd - abs(v(ib_div)-v(xdivf.ts))))
let mx_gd = 0.5*(mx_gd + abs(v(qi)-v(qib)) + abs(mx_gd - abs(v(qi)-v(qib))))
let mx_gd = 0.5*(mx_gd + abs(v(qi)-v(qq)) + abs(mx_gd - abs(v(qi)-v(qq))))
let mx_gd = 0.5*(mx_gd + abs(v(qi)-v(qqb)) + abs(mx_gd - abs(v(qi)-v(qqb))))
let mx_gd = 0.5*(mx_gd + abs(v(qib)-v(qq)) + abs(mx_gd - abs(v(qib)-v(qq))))
let mx_gd = 0.5*(mx_gd + abs(v(qib)-v(qqb)) + abs(mx_gd - abs(v(qib)-v(qqb))))
let mx_gd = 0.5*(mx_gd + abs(v(qq)-v(qqb)) + abs(mx_gd - abs(v(qq)-v(qqb))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.ckni)-v(xdivf.mb)) + abs(mx_gd - abs(v(xdivf.ckni)-v(xdivf.mb))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.ckni)-v(xdivf.sa)) + abs(mx_gd - abs(v(xdivf.ckni)-v(xdivf.sa))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.ckpi)-v(xdivf.ma)) + abs(mx_gd - abs(v(xdivf.ckpi)-v(xdivf.ma))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivf.ckpi)-v(xdivf.sb)) + abs(mx_gd - abs(v(xdivf.ckpi)-v(xdivf.sb))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.ckni)-v(xdivq.mb)) + abs(mx_gd - abs(v(xdivq.ckni)-v(xdivq.mb))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.ckni)-v(xdivq.sa)) + abs(mx_gd - abs(v(xdivq.ckni)-v(xdivq.sa))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.ckpi)-v(xdivq.ma)) + abs(mx_gd - abs(v(xdivq.ckpi)-v(xdivq.ma))))
let mx_gd = 0.5*(mx_gd + abs(v(xdivq.ckpi)-v(xdivq.sb)) + abs(mx_gd - abs(v(xdivq.ckpi)-v(xdivq.sb))))
let mx_gb = 0*time
let mx_gb = 0.5*(mx_gb + abs(v(fi)) + abs(mx_gb - abs(v(fi))))
let mx_gb = 0.5*(mx_gb + abs(v(fib)) + abs(mx_gb - abs(v(fib))))
let mx_gb = 0.5*(mx_gb + abs(v(fq)) + abs(mx_gb - abs(v(fq))))
let mx_gb = 0.5*(mx_gb + abs(v(fqb)) + abs(mx_gb - abs(v(fqb))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_cml)) + abs(mx_gb - abs(v(ib_cml))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_div)) + abs(mx_gb - abs(v(ib_div))))
let mx_gb = 0.5*(mx_gb + abs(v(qi)) + abs(mx_gb - abs(v(qi))))
let mx_gb = 0.5*(mx_gb + abs(v(qib)) + abs(mx_gb - abs(v(qib))))
let mx_gb = 0.5*(mx_gb + abs(v(qq)) + abs(mx_gb - abs(v(qq))))
let mx_gb = 0.5*(mx_gb + abs(v(qqb)) + abs(mx_gb - abs(v(qqb))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivf.ckni)) + abs(mx_gb - abs(v(xdivf.ckni))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivf.ckpi)) + abs(mx_gb - abs(v(xdivf.ckpi))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivf.dgn)) + abs(mx_gb - abs(v(xdivf.dgn))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivf.dgp)) + abs(mx_gb - abs(v(xdivf.dgp))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivq.ckni)) + abs(mx_gb - abs(v(xdivq.ckni))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivq.ckpi)) + abs(mx_gb - abs(v(xdivq.ckpi))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivq.dgn)) + abs(mx_gb - abs(v(xdivq.dgn))))
let mx_gb = 0.5*(mx_gb + abs(v(xdivq.dgp)) + abs(mx_gb - abs(v(xdivq.dgp))))
let mx_ds = 0*time
let mx_ds = 0.5*(mx_ds + abs(v(ib_cml)) + abs(mx_ds - abs(v(ib_cml))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_div)) + abs(mx_ds - abs(v(ib_div))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.tm)) + abs(mx_ds - abs(v(xdivf.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.ts)) + abs(mx_ds - abs(v(xdivf.ts))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.tm)) + abs(mx_ds - abs(v(xdivq.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.ts)) + abs(mx_ds - abs(v(xdivq.ts))))
let mx_ds = 0.5*(mx_ds + abs(v(fi)-v(xdivf.ma)) + abs(mx_ds - abs(v(fi)-v(xdivf.ma))))
let mx_ds = 0.5*(mx_ds + abs(v(fi)-v(xdivf.mb)) + abs(mx_ds - abs(v(fi)-v(xdivf.mb))))
let mx_ds = 0.5*(mx_ds + abs(v(fib)-v(xdivf.ma)) + abs(mx_ds - abs(v(fib)-v(xdivf.ma))))
let mx_ds = 0.5*(mx_ds + abs(v(fib)-v(xdivf.mb)) + abs(mx_ds - abs(v(fib)-v(xdivf.mb))))
let mx_ds = 0.5*(mx_ds + abs(v(fq)-v(xdivf.sa)) + abs(mx_ds - abs(v(fq)-v(xdivf.sa))))
let mx_ds = 0.5*(mx_ds + abs(v(fq)-v(xdivf.sb)) + abs(mx_ds - abs(v(fq)-v(xdivf.sb))))
let mx_ds = 0.5*(mx_ds + abs(v(fqb)-v(xdivf.sa)) + abs(mx_ds - abs(v(fqb)-v(xdivf.sa))))
let mx_ds = 0.5*(mx_ds + abs(v(fqb)-v(xdivf.sb)) + abs(mx_ds - abs(v(fqb)-v(xdivf.sb))))
let mx_ds = 0.5*(mx_ds + abs(v(qi)-v(xdivq.ma)) + abs(mx_ds - abs(v(qi)-v(xdivq.ma))))
let mx_ds = 0.5*(mx_ds + abs(v(qi)-v(xdivq.mb)) + abs(mx_ds - abs(v(qi)-v(xdivq.mb))))
let mx_ds = 0.5*(mx_ds + abs(v(qib)-v(xdivq.ma)) + abs(mx_ds - abs(v(qib)-v(xdivq.ma))))
let mx_ds = 0.5*(mx_ds + abs(v(qib)-v(xdivq.mb)) + abs(mx_ds - abs(v(qib)-v(xdivq.mb))))
let mx_ds = 0.5*(mx_ds + abs(v(qq)-v(xdivq.sa)) + abs(mx_ds - abs(v(qq)-v(xdivq.sa))))
let mx_ds = 0.5*(mx_ds + abs(v(qq)-v(xdivq.sb)) + abs(mx_ds - abs(v(qq)-v(xdivq.sb))))
let mx_ds = 0.5*(mx_ds + abs(v(qqb)-v(xdivq.sa)) + abs(mx_ds - abs(v(qqb)-v(xdivq.sa))))
let mx_ds = 0.5*(mx_ds + abs(v(qqb)-v(xdivq.sb)) + abs(mx_ds - abs(v(qqb)-v(xdivq.sb))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.ma)-v(xdivf.tm)) + abs(mx_ds - abs(v(xdivf.ma)-v(xdivf.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.mb)-v(xdivf.tm)) + abs(mx_ds - abs(v(xdivf.mb)-v(xdivf.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.sa)-v(xdivf.ts)) + abs(mx_ds - abs(v(xdivf.sa)-v(xdivf.ts))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivf.sb)-v(xdivf.ts)) + abs(mx_ds - abs(v(xdivf.sb)-v(xdivf.ts))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.ma)-v(xdivq.tm)) + abs(mx_ds - abs(v(xdivq.ma)-v(xdivq.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.mb)-v(xdivq.tm)) + abs(mx_ds - abs(v(xdivq.mb)-v(xdivq.tm))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.sa)-v(xdivq.ts)) + abs(mx_ds - abs(v(xdivq.sa)-v(xdivq.ts))))
let mx_ds = 0.5*(mx_ds + abs(v(xdivq.sb)-v(xdivq.ts)) + abs(mx_ds - abs(v(xdivq.sb)-v(xdivq.ts))))
let vx_gs = -1
meas tran vx_gs max mx_gs  >> meas.log
let vx_gd = -1
meas tran vx_gd max mx_gd  >> meas.log
let vx_gb = -1
meas tran vx_gb max mx_gb  >> meas.log
let vx_ds = -1
meas tran vx_ds max mx_ds  >> meas.log
let okv = (vx_gs gt 0) and (vx_gd gt 0) and (vx_gb gt 0) and (vx_ds gt 0)
if okv
  echo "vgs_div2_v = $&vx_gs"
  echo "vgd_div2_v = $&vx_gd"
  echo "vgb_div2_v = $&vx_gb"
  echo "vds_div2_v = $&vx_ds"
else
  echo "ERROR: a device-voltage measure of div2 failed"
end
* the five cml2cmos (40 MOSFETs): each terminal pair once
let mx_gs = 0*time
let mx_gs = 0.5*(mx_gs + abs(v(ib_bfb)) + abs(mx_gs - abs(v(ib_bfb))))
let mx_gs = 0.5*(mx_gs + abs(v(ib_bi)) + abs(mx_gs - abs(v(ib_bi))))
let mx_gs = 0.5*(mx_gs + abs(v(ib_bib)) + abs(mx_gs - abs(v(ib_bib))))
let mx_gs = 0.5*(mx_gs + abs(v(ib_bq)) + abs(mx_gs - abs(v(ib_bq))))
let mx_gs = 0.5*(mx_gs + abs(v(ib_bqb)) + abs(mx_gs - abs(v(ib_bqb))))
let mx_gs = 0.5*(mx_gs + abs(v(xbfb.a2)) + abs(mx_gs - abs(v(xbfb.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbfb.g2)) + abs(mx_gs - abs(v(xbfb.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbi.a2)) + abs(mx_gs - abs(v(xbi.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbi.g2)) + abs(mx_gs - abs(v(xbi.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbib.a2)) + abs(mx_gs - abs(v(xbib.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbib.g2)) + abs(mx_gs - abs(v(xbib.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbq.a2)) + abs(mx_gs - abs(v(xbq.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbq.g2)) + abs(mx_gs - abs(v(xbq.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbqb.a2)) + abs(mx_gs - abs(v(xbqb.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(xbqb.g2)) + abs(mx_gs - abs(v(xbqb.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(fi)-v(xbfb.s)) + abs(mx_gs - abs(v(fi)-v(xbfb.s))))
let mx_gs = 0.5*(mx_gs + abs(v(fib)-v(xbfb.s)) + abs(mx_gs - abs(v(fib)-v(xbfb.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qi)-v(xbi.s)) + abs(mx_gs - abs(v(qi)-v(xbi.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qi)-v(xbib.s)) + abs(mx_gs - abs(v(qi)-v(xbib.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qib)-v(xbi.s)) + abs(mx_gs - abs(v(qib)-v(xbi.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qib)-v(xbib.s)) + abs(mx_gs - abs(v(qib)-v(xbib.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qq)-v(xbq.s)) + abs(mx_gs - abs(v(qq)-v(xbq.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qq)-v(xbqb.s)) + abs(mx_gs - abs(v(qq)-v(xbqb.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qqb)-v(xbq.s)) + abs(mx_gs - abs(v(qqb)-v(xbq.s))))
let mx_gs = 0.5*(mx_gs + abs(v(qqb)-v(xbqb.s)) + abs(mx_gs - abs(v(qqb)-v(xbqb.s))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbfb.a2)) + abs(mx_gs - abs(v(vdd)-v(xbfb.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbfb.g2)) + abs(mx_gs - abs(v(vdd)-v(xbfb.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbi.a2)) + abs(mx_gs - abs(v(vdd)-v(xbi.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbi.g2)) + abs(mx_gs - abs(v(vdd)-v(xbi.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbib.a2)) + abs(mx_gs - abs(v(vdd)-v(xbib.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbib.g2)) + abs(mx_gs - abs(v(vdd)-v(xbib.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbq.a2)) + abs(mx_gs - abs(v(vdd)-v(xbq.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbq.g2)) + abs(mx_gs - abs(v(vdd)-v(xbq.g2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbqb.a2)) + abs(mx_gs - abs(v(vdd)-v(xbqb.a2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbqb.g2)) + abs(mx_gs - abs(v(vdd)-v(xbqb.g2))))
let mx_gd = 0*time
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xbfb.a2)) + abs(mx_gd - abs(v(fck)-v(xbfb.a2))))
let mx_gd = 0.5*(mx_gd + abs(v(fi)-v(xbfb.a1b)) + abs(mx_gd - abs(v(fi)-v(xbfb.a1b))))
let mx_gd = 0.5*(mx_gd + abs(v(fib)-v(xbfb.a1)) + abs(mx_gd - abs(v(fib)-v(xbfb.a1))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_bfb)-v(xbfb.s)) + abs(mx_gd - abs(v(ib_bfb)-v(xbfb.s))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_bi)-v(xbi.s)) + abs(mx_gd - abs(v(ib_bi)-v(xbi.s))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_bib)-v(xbib.s)) + abs(mx_gd - abs(v(ib_bib)-v(xbib.s))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_bq)-v(xbq.s)) + abs(mx_gd - abs(v(ib_bq)-v(xbq.s))))
let mx_gd = 0.5*(mx_gd + abs(v(ib_bqb)-v(xbqb.s)) + abs(mx_gd - abs(v(ib_bqb)-v(xbqb.s))))
let mx_gd = 0.5*(mx_gd + abs(v(ph_i)-v(xbi.a2)) + abs(mx_gd - abs(v(ph_i)-v(xbi.a2))))
let mx_gd = 0.5*(mx_gd + abs(v(ph_ib)-v(xbib.a2)) + abs(mx_gd - abs(v(ph_ib)-v(xbib.a2))))
let mx_gd = 0.5*(mx_gd + abs(v(ph_q)-v(xbq.a2)) + abs(mx_gd - abs(v(ph_q)-v(xbq.a2))))
let mx_gd = 0.5*(mx_gd + abs(v(ph_qb)-v(xbqb.a2)) + abs(mx_gd - abs(v(ph_qb)-v(xbqb.a2))))
let mx_gd = 0.5*(mx_gd + abs(v(qi)-v(xbi.a1b)) + abs(mx_gd - abs(v(qi)-v(xbi.a1b))))
let mx_gd = 0.5*(mx_gd + abs(v(qi)-v(xbib.a1)) + abs(mx_gd - abs(v(qi)-v(xbib.a1))))
let mx_gd = 0.5*(mx_gd + abs(v(qib)-v(xbi.a1)) + abs(mx_gd - abs(v(qib)-v(xbi.a1))))
let mx_gd = 0.5*(mx_gd + abs(v(qib)-v(xbib.a1b)) + abs(mx_gd - abs(v(qib)-v(xbib.a1b))))
let mx_gd = 0.5*(mx_gd + abs(v(qq)-v(xbq.a1b)) + abs(mx_gd - abs(v(qq)-v(xbq.a1b))))
let mx_gd = 0.5*(mx_gd + abs(v(qq)-v(xbqb.a1)) + abs(mx_gd - abs(v(qq)-v(xbqb.a1))))
let mx_gd = 0.5*(mx_gd + abs(v(qqb)-v(xbq.a1)) + abs(mx_gd - abs(v(qqb)-v(xbq.a1))))
let mx_gd = 0.5*(mx_gd + abs(v(qqb)-v(xbqb.a1b)) + abs(mx_gd - abs(v(qqb)-v(xbqb.a1b))))
let mx_gd = 0.5*(mx_gd + abs(v(xbfb.a2)-v(xbfb.g2)) + abs(mx_gd - abs(v(xbfb.a2)-v(xbfb.g2))))
let mx_gd = 0.5*(mx_gd + abs(v(xbi.a2)-v(xbi.g2)) + abs(mx_gd - abs(v(xbi.a2)-v(xbi.g2))))
let mx_gd = 0.5*(mx_gd + abs(v(xbib.a2)-v(xbib.g2)) + abs(mx_gd - abs(v(xbib.a2)-v(xbib.g2))))
let mx_gd = 0.5*(mx_gd + abs(v(xbq.a2)-v(xbq.g2)) + abs(mx_gd - abs(v(xbq.a2)-v(xbq.g2))))
let mx_gd = 0.5*(mx_gd + abs(v(xbqb.a2)-v(xbqb.g2)) + abs(mx_gd - abs(v(xbqb.a2)-v(xbqb.g2))))
let mx_gb = 0*time
let mx_gb = 0.5*(mx_gb + abs(v(fi)) + abs(mx_gb - abs(v(fi))))
let mx_gb = 0.5*(mx_gb + abs(v(fib)) + abs(mx_gb - abs(v(fib))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_bfb)) + abs(mx_gb - abs(v(ib_bfb))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_bi)) + abs(mx_gb - abs(v(ib_bi))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_bib)) + abs(mx_gb - abs(v(ib_bib))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_bq)) + abs(mx_gb - abs(v(ib_bq))))
let mx_gb = 0.5*(mx_gb + abs(v(ib_bqb)) + abs(mx_gb - abs(v(ib_bqb))))
let mx_gb = 0.5*(mx_gb + abs(v(qi)) + abs(mx_gb - abs(v(qi))))
let mx_gb = 0.5*(mx_gb + abs(v(qib)) + abs(mx_gb - abs(v(qib))))
let mx_gb = 0.5*(mx_gb + abs(v(qq)) + abs(mx_gb - abs(v(qq))))
let mx_gb = 0.5*(mx_gb + abs(v(qqb)) + abs(mx_gb - abs(v(qqb))))
let mx_gb = 0.5*(mx_gb + abs(v(xbfb.a2)) + abs(mx_gb - abs(v(xbfb.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbfb.g2)) + abs(mx_gb - abs(v(xbfb.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbi.a2)) + abs(mx_gb - abs(v(xbi.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbi.g2)) + abs(mx_gb - abs(v(xbi.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbib.a2)) + abs(mx_gb - abs(v(xbib.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbib.g2)) + abs(mx_gb - abs(v(xbib.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbq.a2)) + abs(mx_gb - abs(v(xbq.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbq.g2)) + abs(mx_gb - abs(v(xbq.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbqb.a2)) + abs(mx_gb - abs(v(xbqb.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(xbqb.g2)) + abs(mx_gb - abs(v(xbqb.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbfb.a2)) + abs(mx_gb - abs(v(vdd)-v(xbfb.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbfb.g2)) + abs(mx_gb - abs(v(vdd)-v(xbfb.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbi.a2)) + abs(mx_gb - abs(v(vdd)-v(xbi.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbi.g2)) + abs(mx_gb - abs(v(vdd)-v(xbi.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbib.a2)) + abs(mx_gb - abs(v(vdd)-v(xbib.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbib.g2)) + abs(mx_gb - abs(v(vdd)-v(xbib.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbq.a2)) + abs(mx_gb - abs(v(vdd)-v(xbq.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbq.g2)) + abs(mx_gb - abs(v(vdd)-v(xbq.g2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbqb.a2)) + abs(mx_gb - abs(v(vdd)-v(xbqb.a2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbqb.g2)) + abs(mx_gb - abs(v(vdd)-v(xbqb.g2))))
let mx_ds = 0*time
let mx_ds = 0.5*(mx_ds + abs(v(fck)) + abs(mx_ds - abs(v(fck))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_bfb)) + abs(mx_ds - abs(v(ib_bfb))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_bi)) + abs(mx_ds - abs(v(ib_bi))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_bib)) + abs(mx_ds - abs(v(ib_bib))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_bq)) + abs(mx_ds - abs(v(ib_bq))))
let mx_ds = 0.5*(mx_ds + abs(v(ib_bqb)) + abs(mx_ds - abs(v(ib_bqb))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_i)) + abs(mx_ds - abs(v(ph_i))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_ib)) + abs(mx_ds - abs(v(ph_ib))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_q)) + abs(mx_ds - abs(v(ph_q))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_qb)) + abs(mx_ds - abs(v(ph_qb))))
let mx_ds = 0.5*(mx_ds + abs(v(xbfb.a2)) + abs(mx_ds - abs(v(xbfb.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbfb.s)) + abs(mx_ds - abs(v(xbfb.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbi.a2)) + abs(mx_ds - abs(v(xbi.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbi.s)) + abs(mx_ds - abs(v(xbi.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbib.a2)) + abs(mx_ds - abs(v(xbib.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbib.s)) + abs(mx_ds - abs(v(xbib.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbq.a2)) + abs(mx_ds - abs(v(xbq.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbq.s)) + abs(mx_ds - abs(v(xbq.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbqb.a2)) + abs(mx_ds - abs(v(xbqb.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbqb.s)) + abs(mx_ds - abs(v(xbqb.s))))
let mx_ds = 0.5*(mx_ds + abs(v(fck)-v(vdd)) + abs(mx_ds - abs(v(fck)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_i)-v(vdd)) + abs(mx_ds - abs(v(ph_i)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_ib)-v(vdd)) + abs(mx_ds - abs(v(ph_ib)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_q)-v(vdd)) + abs(mx_ds - abs(v(ph_q)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(ph_qb)-v(vdd)) + abs(mx_ds - abs(v(ph_qb)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbfb.a2)) + abs(mx_ds - abs(v(vdd)-v(xbfb.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbi.a2)) + abs(mx_ds - abs(v(vdd)-v(xbi.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbib.a2)) + abs(mx_ds - abs(v(vdd)-v(xbib.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbq.a2)) + abs(mx_ds - abs(v(vdd)-v(xbq.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbqb.a2)) + abs(mx_ds - abs(v(vdd)-v(xbqb.a2))))
let mx_ds = 0.5*(mx_ds + abs(v(xbfb.a1)-v(xbfb.s)) + abs(mx_ds - abs(v(xbfb.a1)-v(xbfb.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbfb.a1b)-v(xbfb.s)) + abs(mx_ds - abs(v(xbfb.a1b)-v(xbfb.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbi.a1)-v(xbi.s)) + abs(mx_ds - abs(v(xbi.a1)-v(xbi.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbi.a1b)-v(xbi.s)) + abs(mx_ds - abs(v(xbi.a1b)-v(xbi.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbib.a1)-v(xbib.s)) + abs(mx_ds - abs(v(xbib.a1)-v(xbib.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbib.a1b)-v(xbib.s)) + abs(mx_ds - abs(v(xbib.a1b)-v(xbib.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbq.a1)-v(xbq.s)) + abs(mx_ds - abs(v(xbq.a1)-v(xbq.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbq.a1b)-v(xbq.s)) + abs(mx_ds - abs(v(xbq.a1b)-v(xbq.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbqb.a1)-v(xbqb.s)) + abs(mx_ds - abs(v(xbqb.a1)-v(xbqb.s))))
let mx_ds = 0.5*(mx_ds + abs(v(xbqb.a1b)-v(xbqb.s)) + abs(mx_ds - abs(v(xbqb.a1b)-v(xbqb.s))))
let vx_gs = -1
meas tran vx_gs max mx_gs  >> meas.log
let vx_gd = -1
meas tran vx_gd max mx_gd  >> meas.log
let vx_gb = -1
meas tran vx_gb max mx_gb  >> meas.log
let vx_ds = -1
meas tran vx_ds max mx_ds  >> meas.log
let okv = (vx_gs gt 0) and (vx_gd gt 0) and (vx_gb gt 0) and (vx_ds gt 0)
if okv
  echo "vgs_buf_v = $&vx_gs"
  echo "vgd_buf_v = $&vx_gd"
  echo "vgb_buf_v = $&vx_gb"
  echo "vds_buf_v = $&vx_ds"
else
  echo "ERROR: a device-voltage measure of buf failed"
end
* div8_tspc (48 MOSFETs, the clock input's load Mcap and the reset release latch among them): each terminal pair once
let mx_gs = 0*time
let mx_gs = 0.5*(mx_gs + abs(v(fck)) + abs(mx_gs - abs(v(fck))))
let mx_gs = 0.5*(mx_gs + abs(v(rst_div)) + abs(mx_gs - abs(v(rst_div))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q1)) + abs(mx_gs - abs(v(xdiv8.q1))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q2)) + abs(mx_gs - abs(v(xdiv8.q2))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q3)) + abs(mx_gs - abs(v(xdiv8.q3))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.rl)) + abs(mx_gs - abs(v(xdiv8.rl))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.rlb)) + abs(mx_gs - abs(v(xdiv8.rlb))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.rs)) + abs(mx_gs - abs(v(xdiv8.rs))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.rst)) + abs(mx_gs - abs(v(xdiv8.rst))))
let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(vdd)) + abs(mx_gs - abs(v(fck)-v(vdd))))
let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(xdiv8.x1.n1)) + abs(mx_gs - abs(v(fck)-v(xdiv8.x1.n1))))
let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(xdiv8.x1.n3)) + abs(mx_gs - abs(v(fck)-v(xdiv8.x1.n3))))
let mx_gs = 0.5*(mx_gs + abs(v(rst_div)-v(vdd)) + abs(mx_gs - abs(v(rst_div)-v(vdd))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.q1)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.q1))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.q2)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.q2))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.q3)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.q3))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.rl)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.rl))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.rlb)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.rlb))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.rs)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.rs))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.x1.y)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.x1.y))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.x2.y)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.x2.y))))
let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xdiv8.x3.y)) + abs(mx_gs - abs(v(vdd)-v(xdiv8.x3.y))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.nkn)-v(xdiv8.rlb)) + abs(mx_gs - abs(v(xdiv8.nkn)-v(xdiv8.rlb))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.nlp)-v(xdiv8.rst)) + abs(mx_gs - abs(v(xdiv8.nlp)-v(xdiv8.rst))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q1)-v(xdiv8.x2.n1)) + abs(mx_gs - abs(v(xdiv8.q1)-v(xdiv8.x2.n1))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q1)-v(xdiv8.x2.n3)) + abs(mx_gs - abs(v(xdiv8.q1)-v(xdiv8.x2.n3))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q2)-v(xdiv8.x3.n1)) + abs(mx_gs - abs(v(xdiv8.q2)-v(xdiv8.x3.n1))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.q2)-v(xdiv8.x3.n3)) + abs(mx_gs - abs(v(xdiv8.q2)-v(xdiv8.x3.n3))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x1.n2)-v(xdiv8.x1.x)) + abs(mx_gs - abs(v(xdiv8.x1.n2)-v(xdiv8.x1.x))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x1.n4)-v(xdiv8.x1.y)) + abs(mx_gs - abs(v(xdiv8.x1.n4)-v(xdiv8.x1.y))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x2.n2)-v(xdiv8.x2.x)) + abs(mx_gs - abs(v(xdiv8.x2.n2)-v(xdiv8.x2.x))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x2.n4)-v(xdiv8.x2.y)) + abs(mx_gs - abs(v(xdiv8.x2.n4)-v(xdiv8.x2.y))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x3.n2)-v(xdiv8.x3.x)) + abs(mx_gs - abs(v(xdiv8.x3.n2)-v(xdiv8.x3.x))))
let mx_gs = 0.5*(mx_gs + abs(v(xdiv8.x3.n4)-v(xdiv8.x3.y)) + abs(mx_gs - abs(v(xdiv8.x3.n4)-v(xdiv8.x3.y))))
let mx_gd = 0*time
let mx_gd = 0.5*(mx_gd + abs(v(fck)) + abs(mx_gd - abs(v(fck))))
let mx_gd = 0.5*(mx_gd + abs(v(fb)-v(xdiv8.q3)) + abs(mx_gd - abs(v(fb)-v(xdiv8.q3))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.nkn)) + abs(mx_gd - abs(v(fck)-v(xdiv8.nkn))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.nlp)) + abs(mx_gd - abs(v(fck)-v(xdiv8.nlp))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.q1)) + abs(mx_gd - abs(v(fck)-v(xdiv8.q1))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.x1.n2)) + abs(mx_gd - abs(v(fck)-v(xdiv8.x1.n2))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.x1.x)) + abs(mx_gd - abs(v(fck)-v(xdiv8.x1.x))))
let mx_gd = 0.5*(mx_gd + abs(v(fck)-v(xdiv8.x1.y)) + abs(mx_gd - abs(v(fck)-v(xdiv8.x1.y))))
let mx_gd = 0.5*(mx_gd + abs(v(rst_div)-v(xdiv8.rst)) + abs(mx_gd - abs(v(rst_div)-v(xdiv8.rst))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.q2)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.q2))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.rs)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.rs))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x1.n1)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x1.n1))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x1.x)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x1.x))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x1.y)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x1.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x2.n2)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x2.n2))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x2.x)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x2.x))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q1)-v(xdiv8.x2.y)) + abs(mx_gd - abs(v(xdiv8.q1)-v(xdiv8.x2.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.q3)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.q3))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.rs)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.rs))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x2.n1)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x2.n1))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x2.x)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x2.x))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x2.y)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x2.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x3.n2)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x3.n2))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x3.x)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x3.x))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q2)-v(xdiv8.x3.y)) + abs(mx_gd - abs(v(xdiv8.q2)-v(xdiv8.x3.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q3)-v(xdiv8.rs)) + abs(mx_gd - abs(v(xdiv8.q3)-v(xdiv8.rs))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q3)-v(xdiv8.x3.n1)) + abs(mx_gd - abs(v(xdiv8.q3)-v(xdiv8.x3.n1))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q3)-v(xdiv8.x3.x)) + abs(mx_gd - abs(v(xdiv8.q3)-v(xdiv8.x3.x))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.q3)-v(xdiv8.x3.y)) + abs(mx_gd - abs(v(xdiv8.q3)-v(xdiv8.x3.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rl)-v(xdiv8.rlb)) + abs(mx_gd - abs(v(xdiv8.rl)-v(xdiv8.rlb))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rl)-v(xdiv8.rst)) + abs(mx_gd - abs(v(xdiv8.rl)-v(xdiv8.rst))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rlb)-v(xdiv8.rs)) + abs(mx_gd - abs(v(xdiv8.rlb)-v(xdiv8.rs))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rs)-v(xdiv8.x1.n4)) + abs(mx_gd - abs(v(xdiv8.rs)-v(xdiv8.x1.n4))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rs)-v(xdiv8.x2.n4)) + abs(mx_gd - abs(v(xdiv8.rs)-v(xdiv8.x2.n4))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.rs)-v(xdiv8.x3.n4)) + abs(mx_gd - abs(v(xdiv8.rs)-v(xdiv8.x3.n4))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x1.n3)-v(xdiv8.x1.y)) + abs(mx_gd - abs(v(xdiv8.x1.n3)-v(xdiv8.x1.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x1.x)-v(xdiv8.x1.y)) + abs(mx_gd - abs(v(xdiv8.x1.x)-v(xdiv8.x1.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x2.n3)-v(xdiv8.x2.y)) + abs(mx_gd - abs(v(xdiv8.x2.n3)-v(xdiv8.x2.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x2.x)-v(xdiv8.x2.y)) + abs(mx_gd - abs(v(xdiv8.x2.x)-v(xdiv8.x2.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x3.n3)-v(xdiv8.x3.y)) + abs(mx_gd - abs(v(xdiv8.x3.n3)-v(xdiv8.x3.y))))
let mx_gd = 0.5*(mx_gd + abs(v(xdiv8.x3.x)-v(xdiv8.x3.y)) + abs(mx_gd - abs(v(xdiv8.x3.x)-v(xdiv8.x3.y))))
let mx_gb = 0*time
let mx_gb = 0.5*(mx_gb + abs(v(fck)) + abs(mx_gb - abs(v(fck))))
let mx_gb = 0.5*(mx_gb + abs(v(rst_div)) + abs(mx_gb - abs(v(rst_div))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.q1)) + abs(mx_gb - abs(v(xdiv8.q1))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.q2)) + abs(mx_gb - abs(v(xdiv8.q2))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.q3)) + abs(mx_gb - abs(v(xdiv8.q3))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.rl)) + abs(mx_gb - abs(v(xdiv8.rl))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.rlb)) + abs(mx_gb - abs(v(xdiv8.rlb))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.rs)) + abs(mx_gb - abs(v(xdiv8.rs))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.rst)) + abs(mx_gb - abs(v(xdiv8.rst))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x1.x)) + abs(mx_gb - abs(v(xdiv8.x1.x))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x1.y)) + abs(mx_gb - abs(v(xdiv8.x1.y))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x2.x)) + abs(mx_gb - abs(v(xdiv8.x2.x))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x2.y)) + abs(mx_gb - abs(v(xdiv8.x2.y))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x3.x)) + abs(mx_gb - abs(v(xdiv8.x3.x))))
let mx_gb = 0.5*(mx_gb + abs(v(xdiv8.x3.y)) + abs(mx_gb - abs(v(xdiv8.x3.y))))
let mx_gb = 0.5*(mx_gb + abs(v(fck)-v(vdd)) + abs(mx_gb - abs(v(fck)-v(vdd))))
let mx_gb = 0.5*(mx_gb + abs(v(rst_div)-v(vdd)) + abs(mx_gb - abs(v(rst_div)-v(vdd))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.q1)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.q1))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.q2)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.q2))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.q3)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.q3))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.rl)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.rl))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.rlb)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.rlb))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.rs)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.rs))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.rst)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.rst))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.x1.y)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.x1.y))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.x2.y)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.x2.y))))
let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xdiv8.x3.y)) + abs(mx_gb - abs(v(vdd)-v(xdiv8.x3.y))))
let mx_ds = 0*time
let mx_ds = 0.5*(mx_ds + abs(v(fb)) + abs(mx_ds - abs(v(fb))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.nkn)) + abs(mx_ds - abs(v(xdiv8.nkn))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.rl)) + abs(mx_ds - abs(v(xdiv8.rl))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.rlb)) + abs(mx_ds - abs(v(xdiv8.rlb))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.rs)) + abs(mx_ds - abs(v(xdiv8.rs))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.rst)) + abs(mx_ds - abs(v(xdiv8.rst))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.n2)) + abs(mx_ds - abs(v(xdiv8.x1.n2))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.n4)) + abs(mx_ds - abs(v(xdiv8.x1.n4))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.x)) + abs(mx_ds - abs(v(xdiv8.x1.x))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.n2)) + abs(mx_ds - abs(v(xdiv8.x2.n2))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.n4)) + abs(mx_ds - abs(v(xdiv8.x2.n4))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.x)) + abs(mx_ds - abs(v(xdiv8.x2.x))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.n2)) + abs(mx_ds - abs(v(xdiv8.x3.n2))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.n4)) + abs(mx_ds - abs(v(xdiv8.x3.n4))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.x)) + abs(mx_ds - abs(v(xdiv8.x3.x))))
let mx_ds = 0.5*(mx_ds + abs(v(fb)-v(vdd)) + abs(mx_ds - abs(v(fb)-v(vdd))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.nlp)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.nlp))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.q1)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.q1))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.q2)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.q2))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.q3)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.q3))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.rl)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.rl))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.rlb)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.rlb))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.rs)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.rs))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.rst)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.rst))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x1.n1)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x1.n1))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x1.y)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x1.y))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x2.n1)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x2.n1))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x2.y)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x2.y))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x3.n1)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x3.n1))))
let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xdiv8.x3.y)) + abs(mx_ds - abs(v(vdd)-v(xdiv8.x3.y))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.nkn)-v(xdiv8.rl)) + abs(mx_ds - abs(v(xdiv8.nkn)-v(xdiv8.rl))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.nlp)-v(xdiv8.rl)) + abs(mx_ds - abs(v(xdiv8.nlp)-v(xdiv8.rl))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.q1)-v(xdiv8.x1.n3)) + abs(mx_ds - abs(v(xdiv8.q1)-v(xdiv8.x1.n3))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.q2)-v(xdiv8.x2.n3)) + abs(mx_ds - abs(v(xdiv8.q2)-v(xdiv8.x2.n3))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.q3)-v(xdiv8.x3.n3)) + abs(mx_ds - abs(v(xdiv8.q3)-v(xdiv8.x3.n3))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.n1)-v(xdiv8.x1.x)) + abs(mx_ds - abs(v(xdiv8.x1.n1)-v(xdiv8.x1.x))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.n2)-v(xdiv8.x1.y)) + abs(mx_ds - abs(v(xdiv8.x1.n2)-v(xdiv8.x1.y))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x1.n3)-v(xdiv8.x1.n4)) + abs(mx_ds - abs(v(xdiv8.x1.n3)-v(xdiv8.x1.n4))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.n1)-v(xdiv8.x2.x)) + abs(mx_ds - abs(v(xdiv8.x2.n1)-v(xdiv8.x2.x))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.n2)-v(xdiv8.x2.y)) + abs(mx_ds - abs(v(xdiv8.x2.n2)-v(xdiv8.x2.y))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x2.n3)-v(xdiv8.x2.n4)) + abs(mx_ds - abs(v(xdiv8.x2.n3)-v(xdiv8.x2.n4))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.n1)-v(xdiv8.x3.x)) + abs(mx_ds - abs(v(xdiv8.x3.n1)-v(xdiv8.x3.x))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.n2)-v(xdiv8.x3.y)) + abs(mx_ds - abs(v(xdiv8.x3.n2)-v(xdiv8.x3.y))))
let mx_ds = 0.5*(mx_ds + abs(v(xdiv8.x3.n3)-v(xdiv8.x3.n4)) + abs(mx_ds - abs(v(xdiv8.x3.n3)-v(xdiv8.x3.n4))))
let vx_gs = -1
meas tran vx_gs max mx_gs  >> meas.log
let vx_gd = -1
meas tran vx_gd max mx_gd  >> meas.log
let vx_gb = -1
meas tran vx_gb max mx_gb  >> meas.log
let vx_ds = -1
meas tran vx_ds max mx_ds  >> meas.log
let okv = (vx_gs gt 0) and (vx_gd gt 0) and (vx_gb gt 0) and (vx_ds gt 0)
if okv
  echo "vgs_div8_v = $&vx_gs"
  echo "vgd_div8_v = $&vx_gd"
  echo "vgb_div8_v = $&vx_gb"
  echo "vds_div8_v = $&vx_ds"
else
  echo "ERROR: a device-voltage measure of div8 failed"
end
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(ph_i) v(ph_q) v(ph_ib) v(ph_qb)
.endc
.end
