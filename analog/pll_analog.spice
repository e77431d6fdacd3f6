* pll_analog: the Slorq analog top. Blocks and wires only.
*
* ref -> pfd -> cp -> lf -> vtune -> vco <-> coil (tank tp/tn, 4.0 GHz)
*   tank -> div2_cml (quadrature I/Q/IB/QB, 2.0 GHz) -> four cml2cmos phase
*   buffers -> ph_i ph_q ph_ib ph_qb (each into 150 fF of clock spine, the load
*   of the level above)
*   I pair -> second div2_cml (1.0 GHz) -> cml2cmos -> div8_tspc -> fb (125 MHz)
*   pfd updn + ref -> retime -> lock_smp (to the logic)
*   bias: one resistor-referenced current a block.
*
* Ports (blocks.md order, then the oscillator's supply pair and the
* substrate, sub): rst_div is the
* divider's reset and is active low (it drives div8_tspc's rstb: low holds the
* divider, high lets it run). The other controls are active high. vtune is
* brought out for observation and for presetting the loop in a bench; it is
* the loop filter's output.
*
* Supply: two pairs of pads, four pins, one bond wire each.
* - vdda / vssa, the oscillator's pair: the vco, the coil's substrate
*   returns, the first div2_cml (the tank's load) and the loop filter's
*   ground (the varactors' reference, so that vtune is held against the
*   ground the oscillator sees). About 6 mA (the core's 3.4 mA tail and the
*   first divider's 2.56 mA).
* - vdd / vss, the rest: bias, pfd, cp, the four phase buffers, the
*   feedback divider, its buffer, div8_tspc and retime. About 10 mA, and
*   all the switching at the reference's harmonics (the PFD, the pump's
*   switches, the TSPC stages, the retiming flop).
*   The pairs meet at the board and through the substrate (sub, a port:
*   the die's back, which the package takes to the board's ground through
*   its exposed pad). Each pair's ground ties reach the substrate under the
*   IP through a spreading resistance of about rho / (2 d): 300 ohm for
*   rho = 10 ohm cm (a lightly doped p-type substrate; an estimate, the kit
*   on this machine gives no figure) and ties spread over d = 150 um.
*   Keeping the switching off the oscillator's pair is the
*   reason for the split: the complementary core hangs from vdda directly,
*   so its frequency follows its own supply.
* - On-chip decoupling (pll_supply below), kit MIM, each 30 x 30 um
*   footprint holding a cap_mim_m3_1 (metal 3 to 4) and a cap_mim_m3_2
*   (metal 4 to 5) stacked, 2 x 1.818 pF at typical (2 fF/um2 on
*   30.15 x 30.15 um). A bond wire's inductance with a bare MIM bank is an
*   LC of Q 15 to 18 (with the banks' plates and vias alone), which the
*   reference's harmonics would ring. So most
*   of each bank is damped: in series with a resistor of about sqrt(L/C)
*   (the pair's loop inductance, 2 nH, against that part's capacitance),
*   which flattens the impedance near the resonance; a smaller part is left
*   undamped (its plates' and vias' resistance only) for the GHz currents.
*     vdd/vss:   22 footprints (80.0 pF) through 4.7 ohm, 6 (21.8 pF) through 0.2 ohm
*     vdda/vssa:  9 footprints (32.7 pF) through 6.8 ohm, 2 (7.27 pF) through 0.3 ohm
*   39 footprints: 39 x 30.84^2 = 37,100 um2 (0.84 um MIM spacing), about
*   0.4 of the 300 x 300 um floorplan if drawn beside the blocks (over
*   blocks that route below metal 3 it need not add area). The damping
*   resistors are the banks' plate connections drawn in metal 1
*   (0.125 ohm/sq): 4.7 ohm is 38 squares, 6.8 ohm 54.
* - Figures (the loop bench at typical, `signoff sim signoff/slorq.toml
*   loop --corner typical`, its last run; the pump's extraction, the other
*   blocks' schematics): 16.07 mA from the board (28.92 mW); across the
*   oscillator's core 1.7978 V mean, 10.2 mV peak to peak, 50 / 47 / 41 uV
*   at 1 / 2 / 3 fref; across the VDD / VSS pads 1.7990 V, 27.0 mV peak to
*   peak, 0.78 / 2.29 / 3.25 mV at 1 / 2 / 3 fref (this pair's resonance
*   lies at 2.8 fref). VDD's ripple reaches the oscillator through the bias
*   block's mirrors; by the tone runs of docs/spur.md that path is of the
*   size of the reference spur's lines at 2 and 3 fref.
* - Wiring: each block's supply and ground from its pair's pads through a
*   resistance (a star: each block its own trunk, the pads and the banks the
*   only common impedance), metal 4 at 47 mohm/sq (the kit's sheet
*   resistance in Magic's tech file), 10 um wide unless said:
*   0.0047 ohm/um. Lengths assumed on each line.
*
* Estimated wire loads: plain capacitors named c_wire_<net>, for the nets that
* run between blocks over a floorplan of about 300 x 300 um, at 0.15 fF/um
* (metal 2 or 3 over substrate with neighbours, a round figure for SKY130's
* middle metals). Lengths assumed are given on each line. The tank lines
* (tp, tn) are counted from the coil's terminals to the vco and first divider.
* The wire loads go to the ground of the block they run to: the tank's and
* the filter's nets to the oscillator's pair (the filter's two to its
* ground, which its charge is held against), the others to vss.
.subckt pll_analog ref fb lock_smp ph_i ph_q ph_ib ph_qb
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ cal_hold en_bias en_vco en_cp rst_div vtune vdd vss vdda vssa sub

* supply and ground: the pads' banks and each block's trunk (pll_supply)
xsup vdd vss vdda vssa sub vdd_vco vss_vco vdd_divq vss_divq vss_coil vss_lf
+ vdd_bias vss_bias vdd_pfd vss_pfd vdd_cp vss_cp vdd_buf vss_buf
+ vdd_divf vss_divf vdd_bfb vss_bfb vdd_div8 vss_div8 vdd_ret vss_ret pll_supply

* bias: one current a block
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd_bias vss_bias bias

* phase-frequency detector and pump
xpfd ref fb up upb dn dnb updn vdd_pfd vss_pfd pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold ib_cp icp en_cp vdd_cp vss_cp cp
xlf icp vtune vss_lf lf

* oscillator and its coil (the coil stays outside every drawn block)
xvco tp tn vtune band0 band1 band2 band3 en_vco ib_vco vdd_vco vss_vco vco
xcoil tp tn vss_coil coil

* quadrature divider and phase buffers
xdivq tp tn qi qib qq qqb ib_cml vdd_divq vss_divq div2_cml
xbi qi qib ph_i ib_bi vdd_buf vss_buf cml2cmos
xbib qib qi ph_ib ib_bib vdd_buf vss_buf cml2cmos
xbq qq qqb ph_q ib_bq vdd_buf vss_buf cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd_buf vss_buf cml2cmos

* feedback divider: second div2_cml on the I pair, buffer, TSPC divide-by-8
xdivf qi qib fi fib fq fqb ib_div vdd_divf vss_divf div2_cml rl=4.5
xbfb fi fib fck ib_bfb vdd_bfb vss_bfb cml2cmos
xdiv8 fck fb rst_div vdd_div8 vss_div8 div8_tspc

* lock detector's retiming flop: UP or DN, sampled from the reference
xret updn ref lock_smp vdd_ret vss_ret retime

* estimated wire loads
c_wire_ref ref vss 30f          $ 200 um: reference input to pfd and retime
c_wire_fb fb vss 30f            $ 200 um: div8_tspc to pfd
c_wire_up up vss 7.5f           $ 50 um: pfd to cp, each of the four switch lines
c_wire_upb upb vss 7.5f         $ 50 um
c_wire_dn dn vss 7.5f           $ 50 um
c_wire_dnb dnb vss 7.5f         $ 50 um
c_wire_icp icp vss_lf 15f          $ 100 um: cp output to lf
c_wire_vtune vtune vss_lf 30f      $ 200 um: lf to vco varactors
c_wire_tp tp vss_vco 7.5f           $ 50 um: coil to vco and first divider
c_wire_tn tn vss_vco 7.5f           $ 50 um
c_wire_qi qi vss 15f            $ 100 um: first divider to buffers and second divider
c_wire_qib qib vss 15f          $ 100 um
c_wire_qq qq vss 15f            $ 100 um
c_wire_qqb qqb vss 15f          $ 100 um
c_wire_fck fck vss 15f          $ 100 um: feedback buffer to div8_tspc
c_wire_fi fi vss 7.5f           $ 50 um: second divider to feedback buffer
c_wire_fib fib vss 7.5f         $ 50 um
c_wire_updn updn vss 7.5f       $ 50 um: pfd to retime
* bias lines, from the bias block (placed beside the pump) to each block's
* iref diode: DC lines, whose load only slows their mirrors' gates
c_wire_ib_cp ib_cp vss 15f      $ 100 um: to the pump
c_wire_ib_vco ib_vco vss 22.5f  $ 150 um: to the oscillator
c_wire_ib_cml ib_cml vss 22.5f  $ 150 um: to the first divider, beside the tank
c_wire_ib_div ib_div vss 30f    $ 200 um: to the second divider
c_wire_ib_bfb ib_bfb vss 30f    $ 200 um: to the feedback buffer
c_wire_ib_bi ib_bi vss 37.5f    $ 250 um: to the phase buffers at the clock spine's edge, each
c_wire_ib_bq ib_bq vss 37.5f    $ 250 um
c_wire_ib_bib ib_bib vss 37.5f  $ 250 um
c_wire_ib_bqb ib_bqb vss 37.5f  $ 250 um
.ends pll_analog

* pll_supply: the analog top's on-chip decoupling and supply wiring (see
* pll_analog's header: values and reasons). Pads: vdd vss (the rest),
* vdda vssa (the oscillator's pair); then each block's own supply and
* ground node, and the substrate. A subcircuit of its own so that benches/loop_spur.sp feeds its
* oscillator through the same network as the loop.
.subckt pll_supply vdd vss vdda vssa sub vdd_vco vss_vco vdd_divq vss_divq vss_coil vss_lf
+ vdd_bias vss_bias vdd_pfd vss_pfd vdd_cp vss_cp vdd_buf vss_buf
+ vdd_divf vss_divf vdd_bfb vss_bfb vdd_div8 vss_div8 vdd_ret vss_ret
* decoupling, vdd/vss: damped part (22 footprints, 80.0 pF) and undamped part (6, 21.8 pF)
rdd_d vdd ndd_d 4.7
xcdd_d1 ndd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=22 m=22
xcdd_d2 ndd_d vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=22 m=22
rdd_u vdd ndd_u 0.2
xcdd_u1 ndd_u vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=6 m=6
xcdd_u2 ndd_u vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=6 m=6
* decoupling, vdda/vssa: damped part (9 footprints, 32.7 pF) and undamped part (2, 7.27 pF)
rda_d vdda nda_d 6.8
xcda_d1 nda_d vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=9 m=9
xcda_d2 nda_d vssa sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=9 m=9
rda_u vdda nda_u 0.3
xcda_u1 nda_u vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
xcda_u2 nda_u vssa sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=2 m=2
* the oscillator's pair (lengths from its pads)
r_vdd_vco vdda vdd_vco 0.235      $ 100 um, 20 um wide: the core's 3.4 mA
r_vss_vco vssa vss_vco 0.235      $ 100 um, 20 um wide
r_vdd_divq vdda vdd_divq 0.564    $ 120 um: the first divider, beside the tank
r_vss_divq vssa vss_divq 0.564    $ 120 um
r_vss_coil vssa vss_coil 0.47     $ 100 um: the coil's substrate ties
r_vss_lf vssa vss_lf 0.705        $ 150 um: the loop filter's ground
* the rest (lengths from the vdd/vss pads)
r_vdd_bias vdd vdd_bias 0.47      $ 100 um
r_vss_bias vss vss_bias 0.47      $ 100 um
r_vdd_pfd vdd vdd_pfd 0.705       $ 150 um
r_vss_pfd vss vss_pfd 0.705       $ 150 um
r_vdd_cp vdd vdd_cp 0.47          $ 100 um
r_vss_cp vss vss_cp 0.47          $ 100 um
r_vdd_buf vdd vdd_buf 0.588       $ 250 um, 20 um wide: the four phase buffers at the clock spine's edge
r_vss_buf vss vss_buf 0.588       $ 250 um, 20 um wide
r_vdd_divf vdd vdd_divf 0.94      $ 200 um: the second divider
r_vss_divf vss vss_divf 0.94      $ 200 um
r_vdd_bfb vdd vdd_bfb 0.94        $ 200 um: the feedback buffer
r_vss_bfb vss vss_bfb 0.94        $ 200 um
r_vdd_div8 vdd vdd_div8 0.94      $ 200 um: div8_tspc
r_vss_div8 vss vss_div8 0.94      $ 200 um
r_vdd_ret vdd vdd_ret 0.705       $ 150 um: retime
r_vss_ret vss vss_ret 0.705       $ 150 um
* the substrate: each pair's ground ties to the die's back (spreading resistance)
r_sub_d vss sub 300
r_sub_a vssa sub 300
.ends pll_supply
