noise_osc_op: the oscillator core's noise currents into its tank nodes at points of its cycle (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then parameter lines, then this text. The parameters:
* d0..d3 (band bits), vt_run (the tuning voltage), ib_vco (the bias block's
* iref_vco current at this corner, benches/noise_cp.sp's i_bias_vco_a: the
* loop's bias, not 100 uA), and the cycle's tank
* voltages vp_0 .. vp_15 (tp) and vn_0 .. vn_15 (tn) at 16 equally spaced
* phases of one cycle, read from the oscillator's impulse-sensitivity run
* (benches/noise_osc.sp) before its first kick.
*
* Circuit: the vco block alone with its tank nodes held by DC sources (Vtp,
* Vtn) at one point of the cycle, vtune held by a DC source at vt_run, the
* band and en lines at DC, and its bias ib_vco from an ideal (noiseless)
* current source, so that the noise found is the block's own: the core
* pairs, the tail and its mirror, the switched bank's and the varactor
* bias's devices and resistors. The coil is not here (model/noise.py adds
* its thermal noise from its element values), nor the divider's input
* (gates). Each DC source carries the short-circuit noise current into its
* node; noiseless behavioural sources turn them into voltages (1 V per A):
*   hp = i into tp, hn = i into tn, hc = (hp + hn)/2, hd = (hp - hn)/2.
* Cyclostationary model: the noise at each phase is that of the circuit
* frozen at that phase's bias point (quasi-static), the usual estimate
* behind Hajimiri's method.
*
* Runs: for each of the 16 points, .noise of hp, hn, hc and hd, 2 points a
* decade from 1 kHz to 10 GHz; at the first point also the noise of the
* mean varactor gate voltage (hg, the gates' mean weighted by the gate area
* that the varactors put on each: model/noise.py writes the Bg line from
* the netlist's vco subcircuit (model/characterise.py varactor_gate_areas),
* in place of the line below, whose weights are placeholders), which moves
* the frequency as vtune does (with the opposite sign). The weights are the
* gate areas, not the groups' local slopes, which differ along the tuning
* range. The varactors' source-drain nodes
* (sda1 .. sdb2, each tied to vtune through its resistor Rs) are not in hg.
* Then the DC currents into tp and tn at each point at the bias ib_vco
* and at 1.05 of it (idc_100_pK_a, idc_100_nK_a, idc_105_pK_a, ...).
* Writes nz_K_O.txt (K = 0..15, O = p, n, c, d) and nz_0_g.txt: wrdata of
* onoise_spectrum (A/rtHz, or V/rtHz for g) against frequency.

Vdd vdd 0 {vdd}
Iref vdd iref {ib_vco}
Ven en 0 {vdd}
Vb0 band0 0 {d0*vdd}
Vb1 band1 0 {d1*vdd}
Vb2 band2 0 {d2*vdd}
Vb3 band3 0 {d3*vdd}
Vvt vtune 0 {vt_run}
Vtp tp 0 {vp_0}
Vtn tn 0 {vn_0}
Xvco tp tn vtune band0 band1 band2 band3 en iref vdd 0 vco
Bp hp 0 v=i(Vtp)
Bn hn 0 v=i(Vtn)
Bc hc 0 v=0.5*(i(Vtp)+i(Vtn))
Bd hd 0 v=0.5*(i(Vtp)-i(Vtn))
Bg hg 0 v=0.25*(v(xvco.ga1)+v(xvco.ga2)+v(xvco.gb1)+v(xvco.gb2))
* the noise analysis's input source (no part of the circuit)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vpk = vp_{$k}
  let vnk = vn_{$k}
  alter Vtp dc = $&vpk
  alter Vtn dc = $&vnk
  foreach o p n c d
    noise v(h{$o}) Vnin dec 2 1e3 1e10
    setplot previous
    wrdata nz_{$k}_{$o}.txt onoise_spectrum
    destroy all
  end
  if $k = 0
    noise v(hg) Vnin dec 2 1e3 1e10
    setplot previous
    wrdata nz_0_g.txt onoise_spectrum
    destroy all
  end
end
* the DC currents into tp and tn at each point, at the nominal bias and at
* 1.05 of it: the quasi-static change that a bias step makes, which with the
* ISF predicts the frequency's sensitivity to the bias (a check of the
* method against the bias runs of benches/noise_osc.sp)
foreach sc 100 105
  let ibx = ib_vco*$sc/100
  alter Iref dc = $&ibx
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vpk = vp_{$k}
    let vnk = vn_{$k}
    alter Vtp dc = $&vpk
    alter Vtn dc = $&vnk
    op
    let ip = i(Vtp)
    let in = i(Vtn)
    echo "idc_{$sc}_p{$k}_a = $&ip"
    echo "idc_{$sc}_n{$k}_a = $&in"
    destroy all
  end
end
echo "noise_osc_op_points = 16"
quit 0
.endc
.end
