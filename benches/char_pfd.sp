char_pfd: the PFD's UP/DN pulse width in lock (characteriser deck)
* model/characterise.py completes and runs this deck at the corner that signoff
* names: it puts the corner's models ($SIGNOFF_HEADER) and the leaf blocks
* ($SIGNOFF_NETLIST) after this title line.
*
* The lock point of benches/pfd.sp alone (that bench's whole sweep takes
* several minutes; the characteriser needs only this): pfd (analog/pfd.spice)
* driven by a reference and a feedback clock in phase, 125 MHz, each a pulse
* source with 100 ps edges through 200 ohm and the wire estimate of its net
* (30 fF, 200 um, as in pll_analog). Loads as in benches/pfd.sp: the charge
* pump (analog/cp.spice) on up, upb, dn, dnb, enabled, code 8, its iref fed
* by the bias block (analog/bias.spice) at the same corner as in
* analog/pll_analog.spice (its 20 uA output leg and that line's 15 fF wire
* estimate; the unused outputs into diode loads sized as their blocks' iref
* diodes), its out held at 0.9 V by a source; the 7.5 fF wire estimate of
* each switch line; updn into the retiming flop clocked by the reference,
* whose q drives 5 fF.
* Run: trap, max step 2 ps, to 10.9 ns; the first reference edge (1.1 ns)
* sets the flops' state, the second (9.1 ns) is measured: the widths of UP
* and DN at vdd/2 after 7.6 ns.
* Prints up_pulse_s, dn_pulse_s (s) and reset_pulse_s, the shorter of the
* two (benches/pfd.sp's reset_pulse_ps). A measure that does not run prints
* an ERROR line and exits with status 1.

.param per=8n t0=1.1n

Vdd vdd 0 {vdd}
Vr rs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rr rs ref 200
c_wire_ref ref 0 30f          $ 200 um: reference input to pfd and retime
Vf fs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rf fs fb 200
c_wire_fb fb 0 30f            $ 200 um: div8_tspc to pfd

Xdut ref fb up upb dn dnb updn vdd 0 pfd

* the PFD's dynamic nodes preset clear (bu, bd at vdd: UP and DN low), as
* benches/pfd.sp, benches/cp_pulse.sp and benches/loop.py do: with ref and fb
* low nothing drives them, and the operating point can leave them near
* mid-supply, from which the first reference edge can fire the reset alone
.ic v(xdut.bu)={vdd} v(xdut.bd)={vdd}

c_wire_up up 0 7.5f           $ 50 um: pfd to cp, each switch line
c_wire_upb upb 0 7.5f         $ 50 um
c_wire_dn dn 0 7.5f           $ 50 um
c_wire_dnb dnb 0 7.5f         $ 50 um
Xcp up upb dn dnb 0 0 0 vdd 0 iref out vdd vdd 0 cp
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias iref ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_cp iref 0 15f
* unused bias outputs: diode loads as the receiving blocks' iref diodes
* (vco W/L 20/0.5, div2_cml 4/0.5, cml2cmos 4/2)
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vout out 0 0.9

Xrt updn ref lock_smp vdd 0 retime
Clsmp lock_smp 0 5f

* Matrix solver KLU: the extracted pump's matrix factors faster than with
* Sparse 1.3 (typical: 27 against 34 s, the same printed figures).
.options klu
.option method=trap
.control
set num_threads=1
tran 1p 10.9n 0 2p
let hv = v(vdd)[0] / 2
let t1 = -1e30
let t2 = -1e30
let t3 = -1e30
let t4 = -1e30
meas tran t1 when v(up)=$&hv rise=1 from=7.6n >> char_pfd_meas.log
meas tran t2 when v(up)=$&hv fall=1 from=7.6n >> char_pfd_meas.log
meas tran t3 when v(dn)=$&hv rise=1 from=7.6n >> char_pfd_meas.log
meas tran t4 when v(dn)=$&hv fall=1 from=7.6n >> char_pfd_meas.log
if t1 = -1e30 | t2 = -1e30 | t3 = -1e30 | t4 = -1e30
  echo "ERROR: char_pfd: a pulse edge was not found"
  quit 1
end
let wu = t2 - t1
let wd = t4 - t3
let rp = wu
if wd < rp
  let rp = wd
end
echo "up_pulse_s = $&wu"
echo "dn_pulse_s = $&wd"
echo "reset_pulse_s = $&rp"
quit 0
.endc
.end
