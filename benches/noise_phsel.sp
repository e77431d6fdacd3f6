noise_phsel: the phase-switching stage holding the I phase, its noise and its gain at its input's crossing (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names when the netlist holds the cell phsel: the corner's models
* ($SIGNOFF_HEADER), the leaf blocks ($SIGNOFF_NETLIST), then parameter
* lines, then this text. The parameters: ps_cm (the I pair's level at its
* rising crossing), ps_qq, ps_qqb (the Q pair's levels at that instant),
* f_ps (the input's frequency, 2.0 GHz), from benches/noise_div.sp's
* transient at the same corner (the chain of the analog top as it is, in
* which the second div2_cml's clock hangs on the I pair: the stage's own
* load on the pairs is not in that run).
*
* Circuit: phsel (analog/phsel.spice) with its request lines low (ph_n =
* 0), fck and fb low, rstb low (the stage held at I: the state it keeps
* in integer mode, and one that the DC solution finds without a guess at
* its flops), its iref from the bias block's iref_div output (50 uA
* there; the analog top gives the stage no leg of its own yet) as in the
* other noise decks, its output into a copy of the second div2_cml
* (rl = 4.5) as its load. The I pair held at ps_cm by DC sources carrying
* ac +0.5 and -0.5 (a differential volt, both inputs driven), the Q pair
* at ps_qq, ps_qqb. The stage is linear there (a differential pair into
* resistors): the figure is its output's difference hps = v(op) - v(on),
* whose noise over its slope is the edge's jitter; the gain is V/V per
* differential volt at f_ps.
* Runs: op, ac at f_ps (prints gain_ps), .noise of hps from 1 kHz to
* 200 GHz, 10 points a decade (writes nz_st_ps.txt). Prints dc_ps (hps at
* the operating point) and noise_phsel_runs = 1.

Vdd vdd 0 {vdd}
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_div ib_div 0 30f
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vqi qi 0 dc {ps_cm} ac 0.5
Vqib qib 0 dc {ps_cm} ac 0.5 180
Vqq qq 0 {ps_qq}
Vqqb qqb 0 {ps_qqb}
Vadv adv 0 0
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vfck fck 0 0
Vfb fb 0 0
Vrstb rstb 0 0
Xps qi qib qq qqb op on adv n0 n1 n2 fck fb rstb ib_div vdd 0 phsel
* its load: the second div2_cml's clock input, with its own bias
Ib2 vdd ib2 50u
Xld op on lip lin lqp lqn ib2 vdd 0 div2_cml rl=4.5
Bhps hps 0 v=v(op)-v(on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let v1 = v(hps)
echo "dc_ps = $&v1"
destroy all
let fs = f_ps
ac lin 1 $&fs $&fs
let g = abs(v(hps))
echo "gain_ps = $&g"
destroy all
noise v(hps) Vqi dec 10 1e3 2e11
setplot previous
wrdata nz_st_ps.txt onoise_spectrum
destroy all
echo "noise_phsel_runs = 1"
quit 0
.endc
.end
