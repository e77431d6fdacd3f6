noise_div: the divider chain and the phase buffers in a transient at the corner, each stage's edges (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then parameter lines, then this text. The
* parameters: v_tank and a_tank (the mean and the single-ended peak of the
* oscillator's tank node in the budget's own oscillator run,
* benches/noise_osc.sp at the loop's band and tuning voltage), f_osc.
*
* Circuit: the analog top's divider chain and phase buffers as
* analog/pll_analog.spice wires them, on one ideal supply: the quadrature
* div2_cml (xdivq) on the tank, the four phase buffers (cml2cmos, each
* into 150 fF of clock spine), the second div2_cml (xdivf, rl = 4.5) on
* the I pair, the feedback cml2cmos (xbfb) and div8_tspc (xdiv8, its
* output into the fb wire and the pfd's input, 35 fF). The tank is two
* antiphase sines of the oscillator's own mean and amplitude, each through
* 50 ohm (the tank's own drive; the oscillator is not simulated here). The
* bias block (analog/bias.spice, enabled through 1 kohm) feeds every iref
* as in the analog top, with the same wire estimates; the pump's and the
* oscillator's outputs go to diode loads sized as their blocks' diodes.
* rst_div (rstb) is high from the start, through 1 kohm.
*
* Run: tran with a 2 ps step to 26 ns; the stages' nodes after 10 ns (the
* couplings' offsets decay with 3 to 4 ns, and div8_tspc's slowest stage
* toggles at 125 MHz) are read from noise_div.txt (wrdata): the tank, the
* four quadrature nodes, the second divider's four outputs, fck, each TSPC
* stage's q, x and y, fb, and each div2_cml's internal clock gates (ckpi,
* ckni). model/noise.py reads each stage's input slope and the levels of
* its nodes at the input's crossing that launches the stage's edge, and
* runs benches/noise_stage.sp at those levels. Prints noise_div_points
* (the number of time points written, the whole run's).

Vdd vdd 0 {vdd}
* the bias block, as in the analog top
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_cml ib_cml 0 22.5f
c_wire_ib_div ib_div 0 30f
c_wire_ib_bfb ib_bfb 0 30f
c_wire_ib_bi ib_bi 0 37.5f
c_wire_ib_bq ib_bq 0 37.5f
c_wire_ib_bib ib_bib 0 37.5f
c_wire_ib_bqb ib_bqb 0 37.5f
* unused outputs: diode loads as the pump's and the oscillator's iref diodes
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the tank
Vtp tps 0 sin({v_tank} {a_tank} {f_osc} 0 0 0)
Vtn tns 0 sin({v_tank} {a_tank} {f_osc} 0 0 180)
Rtp tps tp 50
Rtn tns tn 50
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f
* quadrature divider and phase buffers
xdivq tp tn qi qib qq qqb ib_cml vdd 0 div2_cml
xbi qi qib ph_i ib_bi vdd 0 cml2cmos
xbib qib qi ph_ib ib_bib vdd 0 cml2cmos
xbq qq qqb ph_q ib_bq vdd 0 cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd 0 cml2cmos
Csi ph_i 0 150f
Csib ph_ib 0 150f
Csq ph_q 0 150f
Csqb ph_qb 0 150f
c_wire_qi qi 0 15f
c_wire_qib qib 0 15f
c_wire_qq qq 0 15f
c_wire_qqb qqb 0 15f
* feedback divider
xdivf qi qib fi fib fq fqb ib_div vdd 0 div2_cml rl=4.5
c_wire_fi fi 0 7.5f
c_wire_fib fib 0 7.5f
xbfb fi fib fck ib_bfb vdd 0 cml2cmos
c_wire_fck fck 0 15f
Vrst rsts 0 {vdd}
Rrst rsts rstb 1k
xdiv8 fck fb rstb vdd 0 div8_tspc
c_wire_fb fb 0 30f
Cpfd fb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save tp tn qi qib qq qqb fi fib fq fqb fck fb xdivq.ckpi xdivq.ckni xdivf.ckpi xdivf.ckni xdiv8.q1 xdiv8.q2 xdiv8.q3 xdiv8.x1.x xdiv8.x1.y xdiv8.x2.x xdiv8.x2.y xdiv8.x3.x xdiv8.x3.y
tran 2p 26n 0 2p
linearize
let n = length(time)
wrdata noise_div.txt v(tp) v(tn) v(qi) v(qib) v(qq) v(qqb) v(fi) v(fib) v(fq) v(fqb) v(fck) v(fb) v(xdivq.ckpi) v(xdivq.ckni) v(xdivf.ckpi) v(xdivf.ckni) v(xdiv8.q1) v(xdiv8.q2) v(xdiv8.q3) v(xdiv8.x1.x) v(xdiv8.x1.y) v(xdiv8.x2.x) v(xdiv8.x2.y) v(xdiv8.x3.x) v(xdiv8.x3.y)
echo "noise_div_points = $&n"
quit 0
.endc
.end
