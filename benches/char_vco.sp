char_vco: the oscillator's settling after its enable and after a band change (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that signoff
* names: it puts the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST) and the times (.param t_band, t_stop; .csparam t_stop)
* after this title line, and reads the record it writes.
*
* Circuit: as benches/osc.sp, the oscillator (vco) with its coil and its
* tank load (the first div2_cml and the tank wires' 7.5 fF each), both
* biased from the bias block, enabled from the start, as in the loop (an
* ideal current source into the oscillator's iref would have nowhere to go
* while en is low); vtune is the
* loop filter's output (analog/lf.spice, its input held at 0.9 V by a source
* through 100 ohm, the output loaded by the vtune wire estimate, 30 fF), as
* in the loop. en_vco (en) rises from 1 to 2 ns through 1 kohm; the
* band code is 7 until t_band, then 3 (bit 2 falls through 1 kohm with a 100
* ps edge), a step of four bands.
* Run: trap, fixed 4 ps step (62 steps a 4.0 GHz cycle) to t_stop, from the
* operating point with en low; the tank is started by a current pulse into
* tp just after en has risen (20 uA, 50 ps edges and 50 ps flat at 2.2 ns,
* 2 fC: a stand-in for the noise that starts it in silicon). The
* characteriser runs it with t_band = 150 ns and t_stop = 250 ns.
* Writes char_vco.txt (time, v(tp), v(tn)); model/characterise.py reads the
* tank's rising zero crossings and finds, for each event, the time after
* which the frequency over every 16 cycles stays within 0.1 % of its final
* value (the mean over the last 5 ns before the next event or the end).

Vdd vdd 0 {vdd}
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
* the bias outputs that this deck does not use go to diode loads (each
* mirror output then sits near the voltage its block would give it), as in
* benches/loop_spur.sp
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en0 0 pwl(0 0 1n 0 2n {vdd})
Ren en0 en 1k
Vtin vt0 0 0.9
Rtin vt0 lfin 100
Xlf lfin vtune 0 lf
c_wire_vtune vtune 0 30f
Vb0 b00 0 {vdd}
Vb1 b10 0 {vdd}
Vb2 b20 0 pwl(0 {vdd} {t_band} {vdd} {t_band+100p} 0)
Vb3 b30 0 0
Rb0 b00 band0 1k
Rb1 b10 band1 1k
Rb2 b20 band2 1k
Rb3 b30 band3 1k
Ikick 0 tp pulse(0 20u 2.2n 50p 50p 50p 1)

Xvco tp tn vtune band0 band1 band2 band3 en ib_vco vdd 0 vco
Xcoil tp tn 0 coil
Xdiv tp tn ip in qp qn ib_cml vdd 0 div2_cml
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p $&t_stop 0 4p
wrdata char_vco.txt v(tp) v(tn)
quit 0
.endc
.end
