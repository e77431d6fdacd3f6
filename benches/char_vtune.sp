char_vtune: the oscillator's load on vtune, capacitance against tuning voltage (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that signoff
* names: it puts the corner's models ($SIGNOFF_HEADER) and the leaf blocks
* ($SIGNOFF_NETLIST) after this title line.
*
* Circuit: the oscillator (vco) with its coil and its tank load (the first
* div2_cml and the tank wires' 7.5 fF each), as in benches/osc.sp, band code
* 7 (the middle of the bank); the oscillator's and the divider's iref fed by
* the bias block (analog/bias.spice, enabled through 1 kohm) at the same
* corner, as in analog/pll_analog.spice (its 100 uA and 50 uA output legs,
* each line with its wire estimate, 22.5 fF; the unused outputs into diode
* loads sized as their blocks' iref diodes); the vtune wire estimate of the
* analog top (30 fF, 200 um, c_wire_vtune of analog/pll_analog.spice); vtune
* driven by the source Vt (DC at the tuning voltage, 1 V AC).
* Runs: for vtune = 0.3 to 1.5 V in 0.1 V steps, operating point then AC at
* 1 MHz and 10 MHz (the loop's crossover lies between). The load is
* C = Im(Y) / w with Y = -i(Vt) / 1 V (the current that the source sends
* into vtune); it is the varactors' small-signal capacitance at the
* operating point (the tank at rest), plus the wire.
* Prints, for each point k = 0..12: cload_vNN_v (the tuning voltage) and
* cload1m_vNN_f, cload10m_vNN_f (F at 1 and 10 MHz). A capacitance that is
* not positive prints an ERROR line and exits with status 1.
* Then, at vtune = 0.9 V, AC from 10 kHz to 1 GHz (10 points a decade):
* every node's response is written to char_vtune_ac.txt (wrdata all: real
* and imaginary column of each). model/characterise.py reads from it the
* tuning path's transfer to the varactors' oxide, 1 - v(gate)/v(vtune) for
* each varactor gate (a pfet_01v8 of the vco with its n-well on vtune),
* weighted by gate area, and fits it with one pole-zero pair.

Vdd vdd 0 {vdd}
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp iref iref2 ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_vco iref 0 22.5f
c_wire_ib_cml iref2 0 22.5f
* unused bias outputs: diode loads as the receiving blocks' iref diodes
* (cp W/L 3/2 x 4, div2_cml 4/0.5, cml2cmos 4/2)
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en0 0 {vdd}
Ren en0 en 1k
Vt vtune 0 dc 0.9 ac 1
c_wire_vtune vtune 0 30f
Vb0 b00 0 {vdd}
Vb1 b10 0 {vdd}
Vb2 b20 0 {vdd}
Vb3 b30 0 0
Rb0 b00 band0 1k
Rb1 b10 band1 1k
Rb2 b20 band2 1k
Rb3 b30 band3 1k

Xvco tp tn vtune band0 band1 band2 band3 en iref vdd 0 vco
Xcoil tp tn 0 coil
Xdiv tp tn ip in qp qn iref2 vdd 0 div2_cml
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f

.control
set num_threads=1
setplot const
foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12
  let vtn = 0.3 + 0.1*$k
  alter Vt dc = $&vtn
  ac dec 1 1e6 10e6
  let y = -i(Vt)
  let c1 = imag(y[0]) / (2*pi*1e6)
  let c10 = imag(y[1]) / (2*pi*10e6)
  set s_c1 = "$&c1"
  set s_c10 = "$&c10"
  setplot const
  destroy all
  if $s_c1 <= 0 | $s_c10 <= 0
    echo "ERROR: char_vtune: capacitance not positive at vtune $&vtn V"
    quit 1
  end
  echo "cload_v{$k}_v = $&vtn"
  echo "cload1m_v{$k}_f = $s_c1"
  echo "cload10m_v{$k}_f = $s_c10"
end
* the tuning path at mid-range: every node's response to 1 V on vtune
alter Vt dc = 0.9
ac dec 10 1e4 1e9
set wr_vecnames
set wr_singlescale
wrdata char_vtune_ac.txt all
quit 0
.endc
.end
