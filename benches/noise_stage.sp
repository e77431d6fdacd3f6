noise_stage: each divider and buffer stage at the point where its input launches its edge, its noise and its gain (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then parameter lines, then this text. The
* parameters are the levels that benches/noise_div.sp (the chain's
* transient at the same corner) gives each stage's nodes at the input
* crossing that launches the stage's edge (model/noise.py stage_points),
* and each stage's signal frequency:
*   divq (the quadrature div2_cml), divf (the second div2_cml, rl = 4.5):
*     q_ip q_in q_qp q_qn, f_ip f_in f_qp f_qn (its four outputs), q_ck,
*     f_ck (its clock gates ckpi = ckni at the clock's crossing);
*   bo (a phase buffer), bf (the feedback buffer): bo_cm, bf_cm (the
*     input pair's level at its crossing);
*   t1, t2, t3 (div8_tspc's three stages): tK_ck (the stage's clock at
*     its rising crossing), tK_q, tK_x, tK_y (its output and its dynamic
*     nodes at that instant);
*   f_q, f_bo, f_f, f_bf, f_t1, f_t2, f_t3: each stage's input frequency.
*
* Circuit: one copy of each stage, its bias from the bias block
* (analog/bias.spice, enabled through 1 kohm) as in the analog top (the
* quadrature divider on iref_cml, the second on iref_div, the phase buffer
* on iref_bi, the feedback buffer on iref_bfb; the other outputs into
* diode loads sized as their blocks' diodes), on an ideal supply. Each
* stage is frozen at its launch point (quasi-static, as
* benches/noise_osc_op.sp freezes the oscillator):
* - div2_cml: its four outputs held by DC sources at their levels and its
*   internal clock gates (ckpi, ckni: AC-coupled, so no port reaches them
*   at DC) held at the crossing level; both gate sources carry the ac
*   drive, +0.5 and -0.5 (a differential volt; both inputs driven). The
*   edge is launched where the clock pair steers the tail from the
*   regenerative pair to the data pair: the figure is the output pair's
*   differential short-circuit current hd = (i(ip) - i(in)) / 2 (1 V per
*   A), whose noise the clock's slope must outrun; its gain is in A/V.
* - cml2cmos: both inputs held at the pair's crossing level by DC sources
*   with ac +0.5 and -0.5; the figure is the first stage's output a1 (the
*   pair's drain, where the stage switches: its noise is the edge's
*   jitter); the gain is V/V per differential volt. The inverters after
*   it, which see an edge many times steeper, are not counted.
* - div8_tspc_stage: its clock, q, x and y held at their levels at the
*   clock's rising crossing; the clock's source carries ac 1. The edge's
*   decision node: for a rising q (stages 1 and 2, whose rising q clocks
*   the next stage) y, which the clock's NMOS (Mn3) discharges; for a
*   falling q (stage 3, which the output inverter turns into fb's rising
*   edge) q, which the clock's NMOS (Mn4) pulls down. The figure is the
*   short-circuit current into that node (1 V per A), its gain A/V.
*   The stage's other nodes settle at DC. The copies for stages 2 and 3
*   hold the block's clock port low, so that its reset release (whose
*   pull-up conducts only while ck is low) leaves every stage's reset off,
*   as in operation. div8_tspc's output inverter is not counted.
* The held sources take the noise of what drives them: the driving
* stage's noise is that stage's own term, not this one's.
*
* Runs: op (prints each figure's DC level); for each stage, ac at its
* input frequency (its gain: prints gain_<stage>) and .noise of its figure,
* 10 points a decade from 1 kHz to 200 GHz (writes nz_st_<stage>.txt:
* frequency, onoise_spectrum V/rtHz or A/rtHz). Prints noise_stage_runs =
* 7 when every stage has run.

Vdd vdd 0 {vdd}
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco ib_cml ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_cml ib_cml 0 22.5f
c_wire_ib_div ib_div 0 30f
c_wire_ib_bfb ib_bfb 0 30f
c_wire_ib_bi ib_bi 0 37.5f
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
Xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the quadrature div2_cml
Vqcp qcp 0 {q_ck}
Vqcn qcn 0 {q_ck}
Xq qcp qcn qip qin qqp qqn ib_cml vdd 0 div2_cml
Vqgp xq.ckpi 0 dc {q_ck} ac 0.5
Vqgn xq.ckni 0 dc {q_ck} ac 0.5 180
Vqip qip 0 {q_ip}
Vqin qin 0 {q_in}
Vqqp qqp 0 {q_qp}
Vqqn qqn 0 {q_qn}
Bhq hq 0 v=0.5*(i(Vqip)-i(Vqin))

* the second div2_cml
Vfcp fcp 0 {f_ck}
Vfcn fcn 0 {f_ck}
Xf fcp fcn fip fin fqp fqn ib_div vdd 0 div2_cml rl=4.5
Vfgp xf.ckpi 0 dc {f_ck} ac 0.5
Vfgn xf.ckni 0 dc {f_ck} ac 0.5 180
Vfip fip 0 {f_ip}
Vfin fin 0 {f_in}
Vfqp fqp 0 {f_qp}
Vfqn fqn 0 {f_qn}
Bhf hf 0 v=0.5*(i(Vfip)-i(Vfin))

* a phase buffer into 150 fF of clock spine
Vbop bop 0 dc {bo_cm} ac 0.5
Vbon bon 0 dc {bo_cm} ac 0.5 180
Xbo bop bon bo_out ib_bi vdd 0 cml2cmos
Cbo bo_out 0 150f
Bhbo hbo 0 v=v(xbo.a1)

* the feedback buffer into fck's wire and div8_tspc's clock input (a copy of the block)
Vbfp bfp 0 dc {bf_cm} ac 0.5
Vbfn bfn 0 dc {bf_cm} ac 0.5 180
Xbf bfp bfn bf_out ib_bfb vdd 0 cml2cmos
c_wire_bf bf_out 0 15f
Vrst1 rst1 0 {vdd}
Xbfl bf_out bfl_fb rst1 vdd 0 div8_tspc
Bhbf hbf 0 v=v(xbf.a1)

* div8_tspc, one copy a stage: the stage's clock, q, x and y held
Vt1c t1ck 0 dc {t1_ck} ac 1
Vt1r t1r 0 {vdd}
Xt1 t1ck t1out t1r vdd 0 div8_tspc
Vt1q xt1.q1 0 {t1_q}
Vt1x xt1.x1.x 0 {t1_x}
Vt1y xt1.x1.y 0 {t1_y}
Bht1 ht1 0 v=i(Vt1y)
Vt2c t2ck 0 0
Vt2r t2r 0 {vdd}
Xt2 t2ck t2out t2r vdd 0 div8_tspc
Vt2k xt2.q1 0 dc {t2_ck} ac 1
Vt2q xt2.q2 0 {t2_q}
Vt2x xt2.x2.x 0 {t2_x}
Vt2y xt2.x2.y 0 {t2_y}
Bht2 ht2 0 v=i(Vt2y)
Vt3c t3ck 0 0
Vt3r t3r 0 {vdd}
Xt3 t3ck t3out t3r vdd 0 div8_tspc
Vt3k xt3.q2 0 dc {t3_ck} ac 1
Vt3q xt3.q3 0 {t3_q}
Vt3x xt3.x3.x 0 {t3_x}
Vt3y xt3.x3.y 0 {t3_y}
Bht3 ht3 0 v=i(Vt3q)
Ct1 t1out 0 35f
Ct2 t2out 0 35f
Ct3 t3out 0 35f
Cbfl bfl_fb 0 35f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let v1 = v(hq)
echo "dc_q = $&v1"
let v1 = v(hf)
echo "dc_f = $&v1"
let v1 = v(hbo)
echo "dc_bo = $&v1"
let v1 = v(hbf)
echo "dc_bf = $&v1"
let v1 = v(ht1)
echo "dc_t1 = $&v1"
let v1 = v(ht2)
echo "dc_t2 = $&v1"
let v1 = v(ht3)
echo "dc_t3 = $&v1"
destroy all
foreach st q f bo bf t1 t2 t3
  let fs = f_{$st}
  ac lin 1 $&fs $&fs
  let g = abs(v(h{$st}))
  echo "gain_{$st} = $&g"
  destroy all
end
noise v(hq) Vqgp dec 10 1e3 2e11
setplot previous
wrdata nz_st_q.txt onoise_spectrum
destroy all
noise v(hf) Vfgp dec 10 1e3 2e11
setplot previous
wrdata nz_st_f.txt onoise_spectrum
destroy all
noise v(hbo) Vbop dec 10 1e3 2e11
setplot previous
wrdata nz_st_bo.txt onoise_spectrum
destroy all
noise v(hbf) Vbfp dec 10 1e3 2e11
setplot previous
wrdata nz_st_bf.txt onoise_spectrum
destroy all
noise v(ht1) Vt1c dec 10 1e3 2e11
setplot previous
wrdata nz_st_t1.txt onoise_spectrum
destroy all
noise v(ht2) Vt2k dec 10 1e3 2e11
setplot previous
wrdata nz_st_t2.txt onoise_spectrum
destroy all
noise v(ht3) Vt3k dec 10 1e3 2e11
setplot previous
wrdata nz_st_t3.txt onoise_spectrum
destroy all
echo "noise_stage_runs = 7"
quit 0
.endc
.end
