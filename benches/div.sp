Slorq div bench: div2_cml input range, div8_tspc top frequency, supply currents
* A block bench of the divider chain; no row of the specification reads its
* figures (the datasheet does). Figures, printed by echo as "name = number":
*   i_div2_ma      supply current of the quadrature div2_cml (its own
*                  supply source; the 50 uA into iref is not in it), 4.0 GHz
*                  sine of 0.5 V peak a side on its clock, mean over 6-22 ns
*   i_buf_ma       supply current of the I phase buffer (cml2cmos into
*                  150 fF at 2.0 GHz), same run and window
*   i_div8_ua      supply current of div8_tspc clocked at 1.0 GHz by the
*                  feedback cml2cmos, same run and window
*   div2_fmax_ghz  highest input frequency of the sweep up to which every
*                  point from 4.0 GHz divides, 0.4 V peak a side
*   div2_fmin_ghz  lowest swept frequency from which every point up to
*                  4.0 GHz divides, 0.4 V peak a side (0.25 GHz is the bottom
*                  of the sweep, and then means "at least this low")
*   div8_fmax_ghz  highest clock frequency of the sweep up to which every
*                  point from 1.0 GHz divides by 8
* A sweep's top or bottom point that still divides means the range reaches
* at least that far; a figure of -1 never appears: a chain that fails at
* the nominal point prints ERROR and no figure.
*
* Part 1, div2_cml: the quadrature divider is driven by a differential sine,
* common mode 0.9 V and 0.4 V peak on each side (below the oscillator's
* smallest single-ended peak, vamp_min_v = 0.563 V on benches/osc.sp at
* typical), through 50 ohm on each side, and loaded by its real next stages
* (four cml2cmos phase buffers each into 150 fF of spine, the second
* div2_cml on its I pair, that divider's cml2cmos and div8_tspc, and the
* wire loads of analog/pll_analog.spice). A point divides when the I pair's
* period (zero crossings of v(qi)-v(qib)), averaged over 8 periods after 12
* input cycles of start-up, is twice the input period within 1%. Each point
* runs 30 input cycles. Sweep up from 4.0 GHz (4.0 to 8.0 in 0.5 GHz steps,
* then 9 and 10), stopping at the first point that fails; then down from
* 3.5 GHz (3.5 to 0.5 in 0.5 GHz steps, then 0.25).
* Part 2, div8_tspc: a separate div8_tspc, clocked from a pulse source
* (0 to vdd, edges a quarter of the period each) through 100 ohm, loaded
* with 30 fF (fb wire) and 5 fF (pfd input), its clock net with 15 fF;
* rstb released after 4 input cycles; a point divides when the output
* period over 4 periods, after 20 input cycles, is eight input periods
* within 1%. Sweep 1, 2, ... 10, 12, 14 GHz, stopping at the first failure;
* the divider chain of part 1 is idle (sine amplitude 0).
* Part 3 (run first): the nominal point, 4.0 GHz and 0.5 V peak into the
* quadrature divider; besides the currents it checks that fb runs at
* 125 MHz (two rising edges of fb, 1% of 8 ns): a chain that does not
* divide by 32 prints ERROR and stops the deck.
* Every meas is preset to an invalid value and checked before it is used;
* the meas lines write to meas.log in the run folder. The sweeps' measures
* (d2a, d2b, d8a, d8b) fail where a point does not divide, which ends that
* sweep; the bench's may_fail lists them. Trap with a fixed step of 1/100
* of the input period (2 ps in part 3: 125 steps a 4 GHz cycle).
.param fin=4e9 amp=0.5 f8=1e9
Vdd vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}
Vdb vdd_bi 0 {vdd}
Vd8 vdd_d8 0 {vdd}
Icml vdd ib_cml 50u
Idiv vdd ib_div 50u
Ibi vdd ib_bi 50u
Ibib vdd ib_bib 50u
Ibq vdd ib_bq 50u
Ibqb vdd ib_bqb 50u
Ibfb vdd ib_bfb 50u
Vcp sp 0 sin(0.9 {amp} {fin} 0 0 0)
Vcn sn 0 sin(0.9 {amp} {fin} 0 0 180)
Rp sp tp 50
Rn sn tn 50
Vrst rst0 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rrst rst0 rst_div 1k
Ikick qi 0 pulse(0 1m 20p 20p 20p 60p 1)
xdivq tp tn qi qib qq qqb ib_cml vdd_dq 0 div2_cml
xbi qi qib ph_i ib_bi vdd_bi 0 cml2cmos
xbib qib qi ph_ib ib_bib vdd 0 cml2cmos
xbq qq qqb ph_q ib_bq vdd 0 cml2cmos
xbqb qqb qq ph_qb ib_bqb vdd 0 cml2cmos
xdivf qi qib fi fib fq fqb ib_div vdd 0 div2_cml
xbfb fi fib fck ib_bfb vdd 0 cml2cmos
xdiv8 fck fb rst_div vdd_d8 0 div8_tspc
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f
c_spine_i ph_i 0 150f
c_spine_q ph_q 0 150f
c_spine_ib ph_ib 0 150f
c_spine_qb ph_qb 0 150f
c_wire_qi qi 0 15f
c_wire_qib qib 0 15f
c_wire_qq qq 0 15f
c_wire_qqb qqb 0 15f
c_wire_fck fck 0 15f
c_wire_fb fb 0 30f
c_pfd_fb fb 0 5f
* part 2: a separate div8_tspc on a pulse clock
Vck8 ck80 0 pulse(0 {vdd} 0 {0.25/f8} {0.25/f8} {0.25/f8} {1/f8})
Rck8 ck80 ck8 100
Vr8 r80 0 pwl(0 0 {4/f8} 0 {4/f8+50p} {vdd})
Rr8 r80 rst8 1k
xd8 ck8 o8 rst8 vdd 0 div8_tspc
c_wire_o8 o8 0 30f
c_pfd_o8 o8 0 5f
c_wire_ck8 ck8 0 15f
.control
set num_threads=1
option method=trap
save v(qi) v(qib) v(fb) v(o8) vdq#branch vdb#branch vd8#branch
set chain = 1
* ---- part 3 first: the nominal point (f8 stays 1 GHz)
tran 2p 22n 0 2p
let ia = 1
let ib = 1
let ic = 1
let tf1 = -1
let tf2 = -1
meas tran ia avg i(Vdq) from=6n to=22n >> meas.log
meas tran ib avg i(Vdb) from=6n to=22n >> meas.log
meas tran ic avg i(Vd8) from=6n to=22n >> meas.log
meas tran tf1 when v(fb)=0.9 rise=1 td=4n >> meas.log
meas tran tf2 when v(fb)=0.9 rise=2 td=4n >> meas.log
let fberr = abs((tf2-tf1)*4e9/32 - 1)
let okc = (ia lt 0) and (ib lt 0) and (ic lt 0) and (tf1 gt 0) and (tf2 gt tf1) and (fberr lt 0.01)
if okc
  let i_div2 = -ia*1e3
  let i_buf = -ib*1e3
  let i_div8 = -ic*1e6
  echo "i_div2_ma = $&i_div2"
  echo "i_buf_ma = $&i_buf"
  echo "i_div8_ua = $&i_div8"
else
  echo "ERROR: at the nominal point a current measure failed, or fb is not at 125 MHz"
  set chain = 0
end
if $chain = 1
* ---- part 1: div2_cml range, upward then downward from 4.0 GHz
  alterparam amp=0.4
  set fmax = -1
  set going = 1
  foreach fg 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 30/fhz
      alterparam fin = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 12e-9/$fg
      let vd = v(qi)-v(qib)
      let d2a = -1
      let d2b = -1
      meas tran d2a when vd=0 rise=1 td=$&tdd >> meas.log
      meas tran d2b when vd=0 rise=9 td=$&tdd >> meas.log
      let perr = abs((d2b-d2a)/8*$fg*1e9/2 - 1)
      let okp = (d2a gt 0) and (d2b gt d2a) and (perr lt 0.01)
      if okp
        set fmax = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  set fmin = -1
  set going = 1
  foreach fg 3.5 3.0 2.5 2.0 1.5 1.0 0.5 0.25
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 30/fhz
      alterparam fin = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 12e-9/$fg
      let vd = v(qi)-v(qib)
      let d2a = -1
      let d2b = -1
      meas tran d2a when vd=0 rise=1 td=$&tdd >> meas.log
      meas tran d2b when vd=0 rise=9 td=$&tdd >> meas.log
      let perr = abs((d2b-d2a)/8*$fg*1e9/2 - 1)
      let okp = (d2a gt 0) and (d2b gt d2a) and (perr lt 0.01)
      if okp
        set fmin = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  if $fmax = -1
    echo "ERROR: div2_cml does not divide a 0.4 V-peak sine at 4.0 GHz"
  else
    if $fmin = -1
      set fmin = 4.0
    end
    echo "div2_fmin_ghz = $fmin"
    echo "div2_fmax_ghz = $fmax"
  end
* ---- part 2: div8_tspc top frequency, the divider chain idle (amp = 0)
  alterparam amp=0
  alterparam fin=4e9
  set f8max = -1
  set going = 1
  foreach fg 1 2 3 4 5 6 7 8 9 10 12 14
    if $going = 1
      let fhz = $fg*1e9
      let ts = 0.01/fhz
      let te = 60/fhz
      alterparam f8 = $&fhz
      reset
      tran $&ts $&te 0 $&ts
      let tdd = 20e-9/$fg
      let d8a = -1
      let d8b = -1
      meas tran d8a when v(o8)=0.9 rise=1 td=$&tdd >> meas.log
      meas tran d8b when v(o8)=0.9 rise=5 td=$&tdd >> meas.log
      let perr = abs((d8b-d8a)/4*$fg*1e9/8 - 1)
      let okp = (d8a gt 0) and (d8b gt d8a) and (perr lt 0.01)
      if okp
        set f8max = $fg
      else
        set going = 0
      end
      destroy $curplot
    end
  end
  if $f8max = -1
    echo "ERROR: div8_tspc does not divide at 1.0 GHz"
  else
    echo "div8_fmax_ghz = $f8max"
  end
end
.endc
.end
