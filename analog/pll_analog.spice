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
* Ports (blocks.md order): rst_div is the divider's reset and is active low
* (it drives div8_tspc's rstb: low holds the divider, high lets it run). The
* other controls are active high. vtune is brought out for observation and for
* presetting the loop in a bench; it is the loop filter's output.
*
* Estimated wire loads: plain capacitors named c_wire_<net>, for the nets that
* run between blocks over a floorplan of about 300 x 300 um, at 0.15 fF/um
* (metal 2 or 3 over substrate with neighbours, a round figure for SKY130's
* middle metals). Lengths assumed are given on each line. The tank lines
* (tp, tn) are counted from the coil's terminals to the vco and first divider.
.subckt pll_analog ref fb lock_smp ph_i ph_q ph_ib ph_qb
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ cal_hold en_bias en_vco en_cp rst_div vtune vdd vss

* bias: one current a block
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd vss bias

* phase-frequency detector and pump
xpfd ref fb up upb dn dnb updn vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 cal_hold ib_cp icp en_cp vdd vss cp
xlf icp vtune vss lf

* oscillator and its coil (the coil stays outside every drawn block)
xvco tp tn vtune band0 band1 band2 band3 en_vco ib_vco vdd vss vco
xcoil tp tn vss coil

* quadrature divider and phase buffers
xdivq tp tn qi qib qq qqb ib_cml vdd vss div2_cml
xbi qi qib ph_i ib_bi vdd vss cml2cmos
xbib qib qi ph_ib ib_bib vdd vss cml2cmos
xbq qq qqb ph_q ib_bq vdd vss cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd vss cml2cmos

* feedback divider: second div2_cml on the I pair, buffer, TSPC divide-by-8
xdivf qi qib fi fib fq fqb ib_div vdd vss div2_cml
xbfb fi fib fck ib_bfb vdd vss cml2cmos
xdiv8 fck fb rst_div vdd vss div8_tspc

* lock detector's retiming flop: UP or DN, sampled from the reference
xret updn ref lock_smp vdd vss retime

* estimated wire loads
c_wire_ref ref vss 30f          $ 200 um: reference input to pfd and retime
c_wire_fb fb vss 30f            $ 200 um: div8_tspc to pfd
c_wire_up up vss 7.5f           $ 50 um: pfd to cp, each of the four switch lines
c_wire_upb upb vss 7.5f         $ 50 um
c_wire_dn dn vss 7.5f           $ 50 um
c_wire_dnb dnb vss 7.5f         $ 50 um
c_wire_icp icp vss 15f          $ 100 um: cp output to lf
c_wire_vtune vtune vss 30f      $ 200 um: lf to vco varactors
c_wire_tp tp vss 7.5f           $ 50 um: coil to vco and first divider
c_wire_tn tn vss 7.5f           $ 50 um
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
