Slorq loop bench, second deck: oscillator gain and loop-filter impedance at the locked tuning voltage
* benches/loop.py completes and runs this deck at the same corner as the
* loop: it puts the corner's models, the leaf blocks (signoff's netlist)
* and the parameters band_b0..band_b3 (the preset band code), vt_lock, fref
* (the run's reference), spur_mode, tsettle, tkeep and tstepc after this
* title line, with the oscillator's start: .ic on tp and tn and, in mode 0,
* on the oscillator's own nodes.
*
* Mode 0, after the closed loop (vt_lock = the mean tuning voltage over the
* loop run's final 32 reference cycles): the two factors of the
* specification's spur formula (section 4, loop.spur_dbc) that the loop run
* itself does not hold, KVCO in Hz/V at the locked tuning voltage and |Zf|
* at 1, 2 and 3 times the reference.
* Mode 1, before the loop (vt_lock = the preset's lock voltage): the
* oscillator's settling run, trap with the loop's step (tstepc) to tsettle
* from its operating point and a 2 mV tank imbalance; the record from tkeep
* on is written to loop_settle.raw (ASCII), from which loop.py takes the
* oscillator's settled node levels (after the oscillator starts its
* frequency settles to 0.1 % in 6 to 8 ns and to 0.01 % in 100 to 117 ns
* over the corners: the osc bench's settle_en_* figures of the last whole
* run; 200 ns, TSETTLE in loop.py) and the tank's mean levels, for the
* loop's start and for mode 0's start (the tank at its means, 20 mV apart;
* the coupling capacitors of the varactors' gates then hold the charge
* they have in oscillation).
*
* Circuit: the oscillator with its coil and its real tank load (the first
* div2_cml and the tank wires' 7.5 fF, as in benches/osc.sp), biased from the
* bias block as in the loop; the loop filter's output on vtune, its input
* driven by a current source (0 A in the transient, 1 A AC) from the
* filter's ground; vtune driven from a source at the tuning voltage through
* rt, held against the filter's ground.
* Supply: the loop deck's (benches/loop.sp): the board's plane, one bond
* wire a pin (lbond, rbond from loop.py) to the four pads, the die's back to
* the board's ground through the exposed pad (rpaddle), and the analog
* top's decoupling and wiring (pll_supply of analog/pll_analog.spice, which
* loop.py includes), each block on its own node of it; the trunks of the
* blocks that this deck leaves out stay unloaded. The band levels and
* enables are held against the VSS pad, as in the loop deck.
* vtune (vt_lock, the loop record's vtune_lf) and the measured |Zf| are
* against the filter's ground (vss_lf).
* KVCO: two transients, vtune at vt_lock - 50 mV and vt_lock + 50 mV (rt =
* 100 ohm), from the settled start, trap with a fixed 4 ps step (62 steps a
* 4.0 GHz cycle) to 16 ns; the frequency is the mean over 40 cycles of
* v(tp) - v(tn) from the first rising zero crossing after 5 ns.
* KVCO = (f+ - f-) / 100 mV. (The trap rule's phase error at 62 steps a
* cycle lowers both frequencies alike, by about 0.09%; it cancels in the
* difference.)
* Zf: rt raised to 1 Gohm (so that the source only sets the operating point;
* at fref it is 6 decades above |Zf|), operating point, then AC at fref,
* 2 fref and 3 fref: |Zf| = |v(vtune)| / 1 A, the filter loaded by the
* oscillator's tuning input (varactors at that operating point) and the
* vtune wire (30 fF, 200 um, as in analog/pll_analog.spice).
* Every measure is preset to an invalid value and checked; the deck exits
* with status 1, printing no figure, when one did not run.
* Prints (mode 0): kvco_lock_hz_v, f_minus_ghz, f_plus_ghz, zf1_ohm,
* zf2_ohm, zf3_ohm.

.param dvt=0.05
.csparam vlo={vt_lock-dvt}
.csparam vhi={vt_lock+dvt}
.csparam dvt={dvt}
.csparam vtl={vt_lock}
.csparam fac1={fref}
.csparam fac3={3*fref}
.csparam mode={spur_mode}
.csparam tsettle={tsettle}
.csparam tkeep={tkeep}
.csparam tstepc={tstepc}

* the board's plane, the bond wires and the analog top's supply network
Vdd vbrd 0 {vdd}
Rbw_vdd vbrd nbw_vdd {rbond}
Lbw_vdd nbw_vdd vddp {lbond}
Rbw_vss 0 nbw_vss {rbond}
Lbw_vss nbw_vss vssp {lbond}
Rbw_vdda vbrd nbw_vdda {rbond}
Lbw_vdda nbw_vdda vddap {lbond}
Rbw_vssa 0 nbw_vssa {rbond}
Lbw_vssa nbw_vssa vssap {lbond}
xsup vddp vssp vddap vssap xsub vdd_vco vss_vco vdd_divq vss_divq vss_coil vss_lf
+ vdd_bias vss_bias vdd_pfd vss_pfd vdd_cp vss_cp vdd_buf vss_buf
+ vdd_divf vss_divf vdd_bfb vss_bfb vdd_div8 vss_div8 vdd_ret vss_ret pll_supply
Rpaddle xsub 0 {rpaddle}

Ven ens vssp {vdd}
Renb ens en_bias 1k
Renv ens en_vco 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd_bias vss_bias bias
* the bias outputs that this deck does not use go to diode loads (each
* mirror output then sits near the voltage its block would give it)
Xdcp ib_cp ib_cp vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddiv ib_div ib_div vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb vss_bias vss_bias sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vb0 b0s vssp {vdd*band_b0}
Vb1 b1s vssp {vdd*band_b1}
Vb2 b2s vssp {vdd*band_b2}
Vb3 b3s vssp {vdd*band_b3}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k

Vt vts vss_lf {vt_lock}
rt vts vtune 100
Iin vss_lf lfin dc 0 ac 1
xlf lfin vtune vss_lf lf
c_wire_vtune vtune vss_lf 30f

xvco tp tn vtune band0 band1 band2 band3 en_vco ib_vco vdd_vco vss_vco vco
xcoil tp tn vss_coil coil
xdiv tp tn ip in qp qn ib_cml vdd_divq vss_divq div2_cml
c_wire_tp tp vss_vco 7.5f
c_wire_tn tn vss_vco 7.5f


.control
set num_threads=1
option method=trap
if mode > 0
* mode 1, the settling run: the oscillator at vt_lock until its slow bias
* nodes have settled; the last part of the run (from tkeep) is written
  tran $&tstepc $&tsettle $&tkeep $&tstepc
  set filetype=ascii
  write loop_settle.raw
  echo "loop_settle: written"
  quit 0
end
set respl = $curplot
let fpm = vector(2)*0
let k = 0
while k < 2
  if k = 0
    alter Vt dc = $&vlo
  else
    alter Vt dc = $&vhi
  end
  tran 4p 16n 0 4p
  set tpl = $curplot
  let vd = v(tp) - v(tn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=5n >> spur_meas.log
  meas tran tb when vd=0 rise=41 td=5n >> spur_meas.log
  let fcur = 0
  if ta > 0
    if tb > ta
      let fcur = 40/(tb - ta)
    end
  end
  set fs = "$&fcur"
  setplot $respl
  let fpm[k] = $fs
  destroy $tpl
  setplot $respl
  let k = k + 1
end
if fpm[0] <= 0
  echo "loop_spur: no oscillation at vt_lock - dvt"
  quit 1
end
if fpm[1] <= 0
  echo "loop_spur: no oscillation at vt_lock + dvt"
  quit 1
end
let kvco = (fpm[1] - fpm[0])/(2*dvt)
let fm = fpm[0]/1e9
let fp = fpm[1]/1e9

alter Vt dc = $&vtl
alter rt 1e9
ac lin 3 $&fac1 $&fac3
let zf = mag(v(vtune) - v(vss_lf))
let z1 = zf[0]
let z2 = zf[1]
let z3 = zf[2]
if z1 <= 0
  echo "loop_spur: the AC analysis gave no impedance"
  quit 1
end
echo "kvco_lock_hz_v = $&kvco"
echo "f_minus_ghz = $&fm"
echo "f_plus_ghz = $&fp"
echo "zf1_ohm = $&z1"
echo "zf2_ohm = $&z2"
echo "zf3_ohm = $&z3"
quit 0
.endc
.end
