noise_cp: the pump's output noise current at its lock-like bias points, and the bias block's output noise currents (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then parameter lines (c0..c3: the pump code's bits;
* vt_run: the tuning voltage in lock), then this text.
*
* Circuit 1, the pump (analog/cp.spice) as benches/char_cp.sp has it: iref
* from an ideal current source (noiseless; it is also the noise
* analysis's input, so that inoise = onoise / |d i_out / d iref| gives the
* pump's gain from its reference current) set, after the first operating
* point, to the current that the bias block of circuit 2 gives the pump at
* this corner (its iref_cp output; the loop's bias, not 20 uA), control lines from DC sources
* through 1 kohm, up, upb, dn, dnb from DC sources through 100 ohm with
* their 7.5 fF wire loads; out held by a DC source at vt_run, which stands
* for the loop filter (the filter's impedance, under 20 kohm, is far below
* the pump's output resistance, so the short-circuit current is the noise
* that it takes). A noiseless behavioural source turns the current into
* out into a voltage (hout, 1 V per A).
* Two of the cycle's bias points in lock:
*   on   up and dn high (upb, dnb low): both mirrors point at out, as for
*        the PFD's reset pulse in every reference cycle;
*   off  up and dn low: both mirrors point at the dump node, the rest of
*        the cycle; what reaches out is the switches' off-state noise.
* Circuit 2, the bias block (analog/bias.spice) with en high, each output
* held by a DC source at 0.75 V (about the receiving diodes' level: the
* outputs are long-channel PMOS in saturation, so the level hardly
* matters); hib_cp and hib_vco carry its iref_cp and iref_vco output
* currents (1 V per A); iref_cml (the quadrature divider's) has a source of
* its own too, whose current the other noise decks take.
*
* Writes nz_cp_on.txt, nz_cp_off.txt (frequency, onoise_spectrum A/rtHz,
* inoise_spectrum A/rtHz-per-A), nz_bias_cp.txt, nz_bias_vco.txt (A/rtHz),
* 2 points a decade from 100 Hz to 1 GHz; prints the DC currents
* i_bias_cp_a, i_bias_vco_a and i_bias_cml_a (the bias block's outputs at
* this corner), iref_cp_used_a (the pump's iref in the noise runs) and
* i_cp_on_a (into out, on, at that iref).

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u ac 1
Ven en_s 0 dc {vdd}
Ren en_s en 1k
Vcal cal_s 0 dc 0
Rcal cal_s cal_hold 1k
Vb0 b0_s 0 dc {c0*vdd}
Rb0 b0_s icp0 1k
Vb1 b1_s 0 dc {c1*vdd}
Rb1 b1_s icp1 1k
Vb2 b2_s 0 dc {c2*vdd}
Rb2 b2_s icp2 1k
Vb3 b3_s 0 dc {c3*vdd}
Rb3 b3_s icp3 1k
Vup up_s 0 dc {vdd}
Rup up_s up 100
Vupb upb_s 0 dc 0
Rupb upb_s upb 100
Vdn dn_s 0 dc {vdd}
Rdn dn_s dn 100
Vdnb dnb_s 0 dc 0
Rdnb dnb_s dnb 100
Cwup up 0 7.5f
Cwupb upb 0 7.5f
Cwdn dn 0 7.5f
Cwdnb dnb 0 7.5f
Vout out 0 dc {vt_run}
Xdut up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd 0 cp
Bout hout 0 v=i(Vout)

* the bias block
Ven2 enb2 0 dc {vdd}
Vbcp ib_cp 0 dc 0.75
Vbvco ib_vco 0 dc 0.75
Vbcml ib_cml 0 dc 0.75
Vbrest ib_rest 0 dc 0.75
Xbias enb2 ib_cp ib_vco ib_cml ib_rest ib_rest ib_rest ib_rest ib_rest ib_rest vdd 0 bias
Bbcp hib_cp 0 v=i(Vbcp)
Bbvco hib_vco 0 v=i(Vbvco)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let ion = i(Vout)
let ibcp = i(Vbcp)
let ibvco = i(Vbvco)
let ibcml = i(Vbcml)
echo "i_bias_cp_a = $&ibcp"
echo "i_bias_vco_a = $&ibvco"
echo "i_bias_cml_a = $&ibcml"
alter Iref dc = $&ibcp
echo "iref_cp_used_a = $&ibcp"
destroy all
op
let ion = i(Vout)
echo "i_cp_on_a = $&ion"
destroy all
noise v(hout) Iref dec 2 1e2 1e9
setplot previous
wrdata nz_cp_on.txt onoise_spectrum inoise_spectrum
destroy all
noise v(hib_cp) Iref dec 2 1e2 1e9
setplot previous
wrdata nz_bias_cp.txt onoise_spectrum
destroy all
noise v(hib_vco) Iref dec 2 1e2 1e9
setplot previous
wrdata nz_bias_vco.txt onoise_spectrum
destroy all
alter Vup dc = 0
alter Vupb dc = $&vdd
alter Vdn dc = 0
alter Vdnb dc = $&vdd
noise v(hout) Iref dec 2 1e2 1e9
setplot previous
wrdata nz_cp_off.txt onoise_spectrum inoise_spectrum
destroy all
quit 0
.endc
.end
