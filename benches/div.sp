Slorq div bench: div2_cml input range, div8_tspc top frequency, supply currents, device voltages
* A block bench of the divider chain; no row of the specification reads its
* figures (the datasheet does). Figures, printed by echo as "name = number":
*   i_div2_ma      supply current of the quadrature div2_cml (its own
*                  supply source; the 50 uA into iref is not in it), 4.0 GHz
*                  sine of 0.5 V peak a side on its clock, mean over 6-22 ns
*   i_buf_ma       supply current of the I phase buffer (cml2cmos into
*                  150 fF at 2.0 GHz; the 50 uA into iref is not in it),
*                  same run and window
*   i_div8_ua      supply current of div8_tspc clocked at 1.0 GHz by the
*                  feedback cml2cmos, same run and window
*   vgs_div2_v, vgd_div2_v, vgb_div2_v, vds_div2_v  the largest |V| between
*                  gate and source, gate and drain, gate and bulk, drain and
*                  source of any MOSFET of the two div2_cml, same run and
*                  window
*   vgs_buf_v ...  the same over the five cml2cmos
*   vgs_div8_v ... the same over the div8_tspc of the chain
*   div2_fmax_ghz  highest input frequency of the sweep up to which every
*                  point from 4.0 GHz divides, 0.35 V peak a side
*   div2_fmin_ghz  lowest swept frequency from which every point up to
*                  4.0 GHz divides, 0.35 V peak a side (0.25 GHz is the
*                  bottom of the sweep, and then means "at least this low")
*   div2_amin_v    smallest peak amplitude a side of the sweep down from
*                  0.35 V at 4.0 GHz to which every point divides
*   div8_fmax_ghz  highest clock frequency of the sweep up to which every
*                  point from 1.0 GHz divides by 8
* A sweep's top or bottom point that still divides means the range reaches
* at least that far; a figure of -1 never appears: a chain that fails at
* the nominal point prints ERROR and no figure.
*
* Device rating: 1.95 V for |Vgs|, |Vgd|, |Vgb| and |Vds| of the kit's
* 1.8 V devices (sky130_fd_pr__nfet_01v8, pfet_01v8), as benches/osc.sp
* holds them. Where it comes from: SkyWater's SKY130 device documentation
* gives 1.95 V as the range in which the SPICE models are valid
* ("Operating Voltages where SPICE models are valid"), not as a
* reliability limit; the kit's files on this machine hold no such table
* (their circuit-validity model file,
* libs.tech/openlane/cvc/models, lists 1.8 V, checked there against a
* 1.8 V supply). Each figure is to stay at or below 1.95 V at every corner.
* This deck prints the figures and judges none of them.
*
* Part 1, div2_cml: the quadrature divider is driven by a differential sine,
* common mode 0.9 V and 0.35 V peak on each side (below the oscillator's
* smallest single-ended peak, 0.413 V at slow over every band and vtune
* 0 V to vdd; 0.373 V before its varactors were redrawn), through 50
* ohm on each side, and loaded by its real next stages
* (four cml2cmos phase buffers each into 150 fF of spine, the second
* div2_cml on its I pair with rl = 4.5 as in analog/pll_analog.spice, that
* divider's cml2cmos and div8_tspc, and the wire loads of
* analog/pll_analog.spice). A point divides when the I pair's
* period (zero crossings of v(qi)-v(qib)), averaged over 8 periods after 12
* input cycles of start-up, is twice the input period within 1%. Each point
* runs 30 input cycles. Sweep up from 4.0 GHz (4.0 to 8.0 in 0.5 GHz steps,
* then 9 and 10), stopping at the first point that fails; then down from
* 3.5 GHz (3.5 to 0.5 in 0.5 GHz steps, then 0.25).
* Part 4 (after part 1), div2_cml's smallest amplitude: the same drive and
* loads at 4.0 GHz, peak amplitude a side 0.35, 0.3, 0.25, 0.2, 0.15, 0.12,
* 0.1, 0.08, 0.06, 0.05, 0.04, 0.03, 0.02 V, stopping at the first that
* fails; 30 input cycles a point (7.5 ns), the I pair's period over 8
* periods after 3 ns, twice the input period within 1%. Each point starts
* from its operating point with the start kick of part 3 (Ikick).
* Part 2, div8_tspc: a separate div8_tspc, clocked from a pulse source
* (0 to vdd, edges a quarter of the period each) through 100 ohm, loaded
* with 30 fF (fb wire) and 5 fF (pfd input), its clock net with 15 fF;
* rstb released after 4 input cycles; a point divides when the output
* period over 4 periods, after 20 input cycles, is eight input periods
* within 1%. Sweep 1, 2, ... 10, 12, 14 GHz, stopping at the first failure;
* the divider chain of part 1 is idle (sine amplitude 0).
* Part 3 (run first): the nominal point, 4.0 GHz and 0.5 V peak into the
* quadrature divider; besides the currents it checks that fb runs at
* 125 MHz (two rising edges of fb, 1% of 8 ns): a chain that does not
* divide by 32 prints ERROR and stops the deck. The device voltages are
* read on this run over 6 to 22 ns (the nets of every MOSFET of the
* dividers and buffers are saved for it; each |V| is a running maximum
* over the devices, then its largest value in the window).
* The lines list each device's terminal nets as analog/div2_cml.spice,
* cml2cmos.spice and div8_tspc.spice have them: a net renamed or gone there
* makes this deck fail (no such vector), and a device added there is not
* covered until its pairs are added here.
* Every meas is preset to an invalid value and checked before it is used;
* the meas lines write to meas.log in the run folder. The sweeps' measures
* (d2a, d2b, d8a, d8b) fail where a point does not divide, which ends that
* sweep; the bench's may_fail lists them. Trap with a fixed step of 1/100
* of the input period (2 ps in part 3: 125 steps a 4 GHz cycle; 2.5 ps in
* part 4).
.param fin=4e9 amp=0.5 f8=1e9
Vdd vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}
Vdb vdd_bi 0 {vdd}
Vd8 vdd_d8 0 {vdd}
Icml vdd ib_cml 50u
Idiv vdd ib_div 50u
Ibi vdd ib_bi 50u
Ibib vdd ib_bib 50u
Ibq vdd ib_bq 50u
Ibqb vdd ib_bqb 50u
Ibfb vdd ib_bfb 50u
Vcp sp 0 sin(0.9 {amp} {fin} 0 0 0)
Vcn sn 0 sin(0.9 {amp} {fin} 0 0 180)
Rp sp tp 50
Rn sn tn 50
Vrst rst0 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rrst rst0 rst_div 1k
Ikick qi 0 pulse(0 1m 20p 20p 20p 60p 1)
xdivq tp tn qi qib qq qqb ib_cml vdd_dq 0 div2_cml
xbi qi qib ph_i ib_bi vdd_bi 0 cml2cmos
xbib qib qi ph_ib ib_bib vdd 0 cml2cmos
xbq qq qqb ph_q ib_bq vdd 0 cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd 0 cml2cmos
xdivf qi qib fi fib fq fqb ib_div vdd 0 div2_cml rl=4.5
xbfb fi fib fck ib_bfb vdd 0 cml2cmos
xdiv8 fck fb rst_div vdd_d8 0 div8_tspc
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f
c_spine_i ph_i 0 150f
c_spine_q ph_q 0 150f
c_spine_ib ph_ib 0 150f
c_spine_qb ph_qb 0 150f
c_wire_qi qi 0 15f
c_wire_qib qib 0 15f
c_wire_qq qq 0 15f
c_wire_qqb qqb 0 15f
c_wire_fck fck 0 15f
c_wire_fb fb 0 30f
c_pfd_fb fb 0 5f
* part 2: a separate div8_tspc on a pulse clock
Vck8 ck80 0 pulse(0 {vdd} 0 {0.25/f8} {0.25/f8} {0.25/f8} {1/f8})
Rck8 ck80 ck8 100
Vr8 r80 0 pwl(0 0 {4/f8} 0 {4/f8+50p} {vdd})
Rr8 r80 rst8 1k
xd8 ck8 o8 rst8 vdd 0 div8_tspc
c_wire_o8 o8 0 30f
c_pfd_o8 o8 0 5f
c_wire_ck8 ck8 0 15f
.control
set num_threads=1
option method=trap
save v(qi) v(qib) v(fb) v(o8) vdq#branch vdb#branch vd8#branch
save v(fb) v(fck) v(fi) v(fib) v(fq) v(fqb) v(ib_bfb) v(ib_bi)
save v(ib_bib) v(ib_bq) v(ib_bqb) v(ib_cml) v(ib_div) v(ph_i) v(ph_ib) v(ph_q)
save v(ph_qb) v(qi) v(qib) v(qq) v(qqb) v(rst_div) v(vdd) v(vdd_bi)
save v(vdd_d8) v(xbfb.a1) v(xbfb.a1b) v(xbfb.a2) v(xbfb.g2) v(xbfb.s) v(xbi.a1) v(xbi.a1b)
save v(xbi.a2) v(xbi.g2) v(xbi.s) v(xbib.a1) v(xbib.a1b) v(xbib.a2) v(xbib.g2) v(xbib.s)
save v(xbq.a1) v(xbq.a1b) v(xbq.a2) v(xbq.g2) v(xbq.s) v(xbqb.a1) v(xbqb.a1b) v(xbqb.a2)
save v(xbqb.g2) v(xbqb.s) v(xdiv8.q1) v(xdiv8.q2) v(xdiv8.q3) v(xdiv8.x1.n1) v(xdiv8.x1.n2) v(xdiv8.x1.n3)
save v(xdiv8.x1.n4) v(xdiv8.x1.x) v(xdiv8.x1.y) v(xdiv8.x2.n1) v(xdiv8.x2.n2) v(xdiv8.x2.n3) v(xdiv8.x2.n4) v(xdiv8.x2.x)
save v(xdiv8.x2.y) v(xdiv8.x3.n1) v(xdiv8.x3.n2) v(xdiv8.x3.n3) v(xdiv8.x3.n4) v(xdiv8.x3.x) v(xdiv8.x3.y) v(xdivf.ckni)
save v(xdiv8.rst) v(xdiv8.nlp) v(xdiv8.rl) v(xdiv8.rlb) v(xdiv8.nkn) v(xdiv8.rs)
save v(xdivf.ckpi) v(xdivf.dgn) v(xdivf.dgp) v(xdivf.ma) v(xdivf.mb) v(xdivf.sa) v(xdivf.sb) v(xdivf.tm)
save v(xdivf.ts) v(xdivq.ckni) v(xdivq.ckpi) v(xdivq.dgn) v(xdivq.dgp) v(xdivq.ma) v(xdivq.mb) v(xdivq.sa)
save v(xdivq.sb) v(xdivq.tm) v(xdivq.ts)
set chain = 1
* ---- part 3 first: the nominal point (f8 stays 1 GHz)
tran 2p 22n 0 2p
let ia = 1
let ib = 1
let ic = 1
let tf1 = -1
let tf2 = -1
meas tran ia avg i(Vdq) from=6n to=22n >> meas.log
meas tran ib avg i(Vdb) from=6n to=22n >> meas.log
meas tran ic avg i(Vd8) from=6n to=22n >> meas.log
meas tran tf1 when v(fb)=0.9 rise=1 td=4n >> meas.log
meas tran tf2 when v(fb)=0.9 rise=2 td=4n >> meas.log
let fberr = abs((tf2-tf1)*4e9/32 - 1)
let okc = (ia lt 0) and (ib lt 0) and (ic lt 0) and (tf1 gt 0) and (tf2 gt tf1) and (fberr lt 0.01)
if okc
  let i_div2 = -ia*1e3
  let i_buf = -ib*1e3
  let i_div8 = -ic*1e6
  echo "i_div2_ma = $&i_div2"
  echo "i_buf_ma = $&i_buf"
  echo "i_div8_ua = $&i_div8"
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
  meas tran vx_gs max mx_gs from=6n to=22n >> meas.log
  let vx_gd = -1
  meas tran vx_gd max mx_gd from=6n to=22n >> meas.log
  let vx_gb = -1
  meas tran vx_gb max mx_gb from=6n to=22n >> meas.log
  let vx_ds = -1
  meas tran vx_ds max mx_ds from=6n to=22n >> meas.log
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
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbib.a2)) + abs(mx_gs - abs(v(vdd)-v(xbib.a2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbib.g2)) + abs(mx_gs - abs(v(vdd)-v(xbib.g2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbq.a2)) + abs(mx_gs - abs(v(vdd)-v(xbq.a2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbq.g2)) + abs(mx_gs - abs(v(vdd)-v(xbq.g2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbqb.a2)) + abs(mx_gs - abs(v(vdd)-v(xbqb.a2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd)-v(xbqb.g2)) + abs(mx_gs - abs(v(vdd)-v(xbqb.g2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_bi)-v(xbi.a2)) + abs(mx_gs - abs(v(vdd_bi)-v(xbi.a2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_bi)-v(xbi.g2)) + abs(mx_gs - abs(v(vdd_bi)-v(xbi.g2))))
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
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbib.a2)) + abs(mx_gb - abs(v(vdd)-v(xbib.a2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbib.g2)) + abs(mx_gb - abs(v(vdd)-v(xbib.g2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbq.a2)) + abs(mx_gb - abs(v(vdd)-v(xbq.a2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbq.g2)) + abs(mx_gb - abs(v(vdd)-v(xbq.g2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbqb.a2)) + abs(mx_gb - abs(v(vdd)-v(xbqb.a2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd)-v(xbqb.g2)) + abs(mx_gb - abs(v(vdd)-v(xbqb.g2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_bi)-v(xbi.a2)) + abs(mx_gb - abs(v(vdd_bi)-v(xbi.a2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_bi)-v(xbi.g2)) + abs(mx_gb - abs(v(vdd_bi)-v(xbi.g2))))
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
  let mx_ds = 0.5*(mx_ds + abs(v(ph_i)-v(vdd_bi)) + abs(mx_ds - abs(v(ph_i)-v(vdd_bi))))
  let mx_ds = 0.5*(mx_ds + abs(v(ph_ib)-v(vdd)) + abs(mx_ds - abs(v(ph_ib)-v(vdd))))
  let mx_ds = 0.5*(mx_ds + abs(v(ph_q)-v(vdd)) + abs(mx_ds - abs(v(ph_q)-v(vdd))))
  let mx_ds = 0.5*(mx_ds + abs(v(ph_qb)-v(vdd)) + abs(mx_ds - abs(v(ph_qb)-v(vdd))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbfb.a2)) + abs(mx_ds - abs(v(vdd)-v(xbfb.a2))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbib.a2)) + abs(mx_ds - abs(v(vdd)-v(xbib.a2))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbq.a2)) + abs(mx_ds - abs(v(vdd)-v(xbq.a2))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd)-v(xbqb.a2)) + abs(mx_ds - abs(v(vdd)-v(xbqb.a2))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_bi)-v(xbi.a2)) + abs(mx_ds - abs(v(vdd_bi)-v(xbi.a2))))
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
  meas tran vx_gs max mx_gs from=6n to=22n >> meas.log
  let vx_gd = -1
  meas tran vx_gd max mx_gd from=6n to=22n >> meas.log
  let vx_gb = -1
  meas tran vx_gb max mx_gb from=6n to=22n >> meas.log
  let vx_ds = -1
  meas tran vx_ds max mx_ds from=6n to=22n >> meas.log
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
  let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(vdd_d8)) + abs(mx_gs - abs(v(fck)-v(vdd_d8))))
  let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(xdiv8.x1.n1)) + abs(mx_gs - abs(v(fck)-v(xdiv8.x1.n1))))
  let mx_gs = 0.5*(mx_gs + abs(v(fck)-v(xdiv8.x1.n3)) + abs(mx_gs - abs(v(fck)-v(xdiv8.x1.n3))))
  let mx_gs = 0.5*(mx_gs + abs(v(rst_div)-v(vdd_d8)) + abs(mx_gs - abs(v(rst_div)-v(vdd_d8))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.q1)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.q1))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.q2)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.q2))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.q3)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.q3))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.rl)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.rl))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.rlb)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.rlb))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.rs)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.rs))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.x1.y)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.x1.y))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.x2.y)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.x2.y))))
  let mx_gs = 0.5*(mx_gs + abs(v(vdd_d8)-v(xdiv8.x3.y)) + abs(mx_gs - abs(v(vdd_d8)-v(xdiv8.x3.y))))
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
  let mx_gb = 0.5*(mx_gb + abs(v(fck)-v(vdd_d8)) + abs(mx_gb - abs(v(fck)-v(vdd_d8))))
  let mx_gb = 0.5*(mx_gb + abs(v(rst_div)-v(vdd_d8)) + abs(mx_gb - abs(v(rst_div)-v(vdd_d8))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.q1)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.q1))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.q2)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.q2))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.q3)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.q3))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.rl)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.rl))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.rlb)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.rlb))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.rs)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.rs))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.rst)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.rst))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.x1.y)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.x1.y))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.x2.y)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.x2.y))))
  let mx_gb = 0.5*(mx_gb + abs(v(vdd_d8)-v(xdiv8.x3.y)) + abs(mx_gb - abs(v(vdd_d8)-v(xdiv8.x3.y))))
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
  let mx_ds = 0.5*(mx_ds + abs(v(fb)-v(vdd_d8)) + abs(mx_ds - abs(v(fb)-v(vdd_d8))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.nlp)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.nlp))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.q1)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.q1))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.q2)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.q2))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.q3)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.q3))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.rl)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.rl))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.rlb)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.rlb))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.rs)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.rs))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.rst)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.rst))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x1.n1)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x1.n1))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x1.y)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x1.y))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x2.n1)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x2.n1))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x2.y)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x2.y))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x3.n1)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x3.n1))))
  let mx_ds = 0.5*(mx_ds + abs(v(vdd_d8)-v(xdiv8.x3.y)) + abs(mx_ds - abs(v(vdd_d8)-v(xdiv8.x3.y))))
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
  meas tran vx_gs max mx_gs from=6n to=22n >> meas.log
  let vx_gd = -1
  meas tran vx_gd max mx_gd from=6n to=22n >> meas.log
  let vx_gb = -1
  meas tran vx_gb max mx_gb from=6n to=22n >> meas.log
  let vx_ds = -1
  meas tran vx_ds max mx_ds from=6n to=22n >> meas.log
  let okv = (vx_gs gt 0) and (vx_gd gt 0) and (vx_gb gt 0) and (vx_ds gt 0)
  if okv
    echo "vgs_div8_v = $&vx_gs"
    echo "vgd_div8_v = $&vx_gd"
    echo "vgb_div8_v = $&vx_gb"
    echo "vds_div8_v = $&vx_ds"
  else
    echo "ERROR: a device-voltage measure of div8 failed"
  end
else
  echo "ERROR: at the nominal point a current measure failed, or fb is not at 125 MHz"
  set chain = 0
end
if $chain = 1
* ---- part 1: div2_cml range, upward then downward from 4.0 GHz
  alterparam amp=0.35
  set fmax = -1
  set going = 1
  foreach fg 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 30/fhz
      alterparam fin = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 12e-9/$fg
      let vd = v(qi)-v(qib)
      let d2a = -1
      let d2b = -1
      meas tran d2a when vd=0 rise=1 td=$&tdd >> meas.log
      meas tran d2b when vd=0 rise=9 td=$&tdd >> meas.log
      let perr = abs((d2b-d2a)/8*$fg*1e9/2 - 1)
      let okp = (d2a gt 0) and (d2b gt d2a) and (perr lt 0.01)
      if okp
        set fmax = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  set fmin = -1
  set going = 1
  foreach fg 3.5 3.0 2.5 2.0 1.5 1.0 0.5 0.25
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 30/fhz
      alterparam fin = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 12e-9/$fg
      let vd = v(qi)-v(qib)
      let d2a = -1
      let d2b = -1
      meas tran d2a when vd=0 rise=1 td=$&tdd >> meas.log
      meas tran d2b when vd=0 rise=9 td=$&tdd >> meas.log
      let perr = abs((d2b-d2a)/8*$fg*1e9/2 - 1)
      let okp = (d2a gt 0) and (d2b gt d2a) and (perr lt 0.01)
      if okp
        set fmin = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  if $fmax = -1
    echo "ERROR: div2_cml does not divide a 0.35 V-peak sine at 4.0 GHz"
  else
    if $fmin = -1
      set fmin = 4.0
    end
    echo "div2_fmin_ghz = $fmin"
    echo "div2_fmax_ghz = $fmax"
  end
* ---- part 4: div2_cml's smallest input amplitude at 4.0 GHz, downward from 0.35 V
  alterparam fin=4e9
  set amin = -1
  set going = 1
  foreach ag 0.35 0.3 0.25 0.2 0.15 0.12 0.1 0.08 0.06 0.05 0.04 0.03 0.02
    if $going = 1
      alterparam amp = $ag
      reset
      tran 2.5p 7.5n 0 2.5p
      let vd = v(qi)-v(qib)
      let d2a = -1
      let d2b = -1
      meas tran d2a when vd=0 rise=1 td=3n >> meas.log
      meas tran d2b when vd=0 rise=9 td=3n >> meas.log
      let perr = abs((d2b-d2a)/8*4e9/2 - 1)
      let okp = (d2a gt 0) and (d2b gt d2a) and (perr lt 0.01)
      if okp
        set amin = $ag
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  if $amin = -1
    echo "ERROR: div2_cml does not divide a 0.35 V-peak sine at 4.0 GHz"
  else
    echo "div2_amin_v = $amin"
  end
* ---- part 2: div8_tspc top frequency, the divider chain idle (amp = 0)
  alterparam amp=0
  alterparam fin=4e9
  set f8max = -1
  set going = 1
  foreach fg 1 2 3 4 5 6 7 8 9 10 12 14
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 60/fhz
      alterparam f8 = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 20e-9/$fg
      let d8a = -1
      let d8b = -1
      meas tran d8a when v(o8)=0.9 rise=1 td=$&tdd >> meas.log
      meas tran d8b when v(o8)=0.9 rise=5 td=$&tdd >> meas.log
      let perr = abs((d8b-d8a)/4*$fg*1e9/8 - 1)
      let okp = (d8a gt 0) and (d8b gt d8a) and (perr lt 0.01)
      if okp
        set f8max = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  if $f8max = -1
    echo "ERROR: div8_tspc does not divide at 1.0 GHz"
  else
    echo "div8_fmax_ghz = $f8max"
  end
end
.endc
.end
