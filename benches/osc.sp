osc: LC oscillator tuning bench (16 band codes x vtune sweep, after the slow nodes settle)
* The oscillator (vco) with its coil, its tank loaded by the first
* divide-by-2 (div2_cml, 50 uA into its iref) and by the estimated wire
* capacitance of the tank nets (7.5 fF each: 50 um of wire from the coil
* to the oscillator and the first divider, the top level's estimate).
* vtune is driven as in the loop: the tuning source, through 100 ohm, sits
* on the loop filter's input and the filter (cell lf) drives vtune, which
* carries the top level's 30 fF wire load; so vtune carries the tank's
* kick-back through the filter's output impedance, as in the loop. Band
* codes and en come from sources through 1 kohm with 50 ps edges. The
* oscillator's and the divider's iref are fed by the bias block
* (analog/bias.spice, enabled through 1 kohm from the start) at the same
* corner, as in analog/pll_analog.spice: its 100 uA and 50 uA output legs,
* each line with its wire estimate (22.5 fF), so that the tuning table is
* that of the loop (into the oscillator's diode here 101.6 / 86.5 / 123.0 uA
* at typical / slow / fast, i_ref_vco_ua; the tail current moves the
* amplitude, the varactors' mean capacitance and so the frequency). The
* bias outputs that this deck does not use go to diode loads sized as their
* blocks' iref diodes (each output then sits near the voltage its block
* gives it). The oscillator's output leg saturates at vdd while its en is
* low, as in the loop.
*
* Sweep: 16 band codes x 5 vtune points from vt_lo to vt_hi (0.25 V apart).
* Each point: operating point with the tank held (.ic) at vcm0 +- 1 mV,
* then a trap transient to t_stop with a fixed 4.4 ps step (at least 50
* steps a cycle up to 4.54 GHz). vcm0 is the tank's running mean level at
* the corner's supply (1.03 V at 1.8 V, 0.8 V/V with the supply: the
* settled means of the sweep are 1.02 to 1.05 V at typical, 0.94 to 0.97 V
* at slow, 1.08 to 1.12 V at fast), so that the step from the held level
* to the running one, which reaches the varactor gates and vtune through
* the coupling capacitors, is small. The frequency is the mean over 20
* cycles of v(tp)-v(tn), from its first rising zero crossing after t_set.
* t_set is set by the slow nodes, all of which must have settled: the
* varactor gate bias (time constant 4 to 8 ns over the corners,
* analog/vco.spice), vtune behind the filter's R3 (R3 with C3, the
* varactors and the wire, about 8 ns) and the bank's off-state nodes
* (about 5 ns, and vbl behind them in band 0).
* Long-run check, made on the oscillator's earlier varactor groups (6 and
* 8 units a side) and not rerun on the present ones, whose start-up
* charging of vtune is larger (analog/vco.spice, the DC current into
* vtune) (a copy of this deck with t_set = 150 ns, run once for
* bands 0, 7 and 15 at 0.4, 0.9 and 1.4 V; this deck minus the long run):
* typical -0.38 to +0.26 MHz at every point but band 0 at 0.9 V (+1.11 MHz);
* slow -0.55 to +0.32 MHz but band 0 at 0.9 V (+0.64) and 1.4 V
* (-0.81 MHz). The residue is vtune's start-up kick (the varactors'
* mean charge shifts as the swing builds), still about 9 mV at 10 ns and
* decaying through the filter's R3 with about 8 ns, and in band 0 (all
* eight bank nodes off) vbl's recovery from the bank nodes' rectified
* charge (about 7 mV at 10 ns, some 20 ns). Waiting longer costs run
* time: t_set = 20 ns still leaves 0.6 MHz in band 0 at typical (scratch
* single-point transient of the same circuit) for 60 % more sweep time.
* At fast, with the bias block (earlier varactor groups; scratch
* single-point transient of this
* deck, band 11 at 0.786 V, 160 ns): this deck's window reads 3.99927 GHz,
* the run settles to 3.99863 GHz from about 40 ns on (-0.64 MHz, -160 ppm;
* vtune's mean 0.790 V in the window, 0.783 V at the end); the same run
* with a 5.0 ps step (the loop deck's) reads 1.21 MHz (300 ppm) lower
* throughout, trap's frequency warping, -(w h)^2 / 12.
* Every meas result is preset to an invalid value and checked; meas output
* goes to meas.log in the run folder, so that only the figures below are
* printed with " = ". A point that gives no frequency is written to
* osc_tuning.dat with f_ghz 0, and an ERROR line says how many failed.
*
* Settling runs (after the sweep; band 7, vtune source at vt_set):
* - en: en rises at t_en (50 ps edge; the bias block already on, the
*   tail and the varactor bias string off before, the tank at its
*   off-state level vdd - 0.03 V). The tank is started by a 20 uA, 20 ps
*   current pulse into tp at t_en (0.4 fC, about 0.3 mV on the tank: a
*   stand-in for noise; from device noise alone the start takes longer,
*   by the growth time constant times ln(0.3 mV / the noise level)).
*   While en is low the bias block's oscillator leg sits at vdd (triode);
*   when the oscillator's diode pulls it down, that leg's gate capacitance
*   takes charge from the bias block's shared gate line vbp (8 mV at
*   typical), which recovers with the bias block's dominant pole (about
*   40 ns at typical, slower at slow): the frequency follows, so this run
*   lasts t_run_en = 400 ns (scratch run at typical, 300 ns: 0.01 % reached
*   at about 120 ns, 2 ppm left at 250 ns).
* - band: band 7 settles for t_sw, then the code steps to 8 (all four
*   bits change) or to 3 (bit 2 turns off), 50 ps edges.
* Each run's final frequency is its mean over 16 cycles from the first
* rising zero crossing after 6 ns before its end (17 crossings must fall
* inside: 6 ns holds them down to 2.8 GHz at any phase; the 4.5 ns used
* before held them only above about 3.78 GHz, and band 8 at slow, 3.77
* GHz, lost its 17th crossing past the end and so its final value); the
* frequency is read over windows of 8 cycles (about 2 ns), starting every
* 0.5 ns from 2 ns before the event; the settling time to a tolerance is
* the end of the last window whose frequency differs from the final one by
* more than the tolerance, less the event's time. A window that holds the
* event is always outside a tolerance, so the figure is never below about
* 1.5 ns, and it reads late by up to one window. A run whose 0.01 %
* settling ends within 15 ns of its end has no final value to trust: an
* ERROR line says so and the figure is not printed.
*
* The tuning input's DC current and the device voltages over the pump's
* whole output range (with the settling runs, before them): whatever DC
* current the oscillator draws from vtune, the pump must supply in lock, a
* static phase error (1 uA over a 380 uA pump is about 21 ps at 125 MHz).
* The 0 V source Vivt stands between the filter's output and the
* oscillator's vtune pin (its current is the one into the pin). Runs:
* bands 0 and 15, the tuning source at 0, 0.2, 0.4, 0.9, 1.4, 1.6 V and
* vdd (the pump can drive vtune from rail to rail when the loop is out of
* lock, e.g. with no reference), en high, a trap transient to t_iv_stop
* from the sweep's held tank; the current is the mean of i(Vivt) over the
* 40 whole cycles that start at the first rising zero crossing after
* t_iv_set (whole cycles, so that the tank's kick-back averages out;
* whatever is left then of the charging of vtune and of the varactor gates
* is part of the figure), and the amplitude and the device voltages are
* read over the same cycles' window from t_iv_set. Then, en low (the
* start-up run's off state, sen = 1), an operating point at 0.2, 0.9 and
* 1.6 V: the junctions on vtune while the oscillator is off. Each point
* goes to osc_vtune_current.dat (band, vtune source, en, current in uA,
* the varactors' largest |V| in V, the single-ended amplitude at tp in V;
* 0 for the last two with en low).
*
* Device voltages. The kit's rating for its 1.8 V devices (nfet_01v8,
* nfet_01v8_lvt, pfet_01v8) is not in the kit's files on this machine
* ($PDK_ROOT/sky130A holds models, tech files and cell libraries, no
* device table; searched for an operating-voltage table): the value used
* is 1.95 V for |Vgs| and |Vds| (and 1.95 V reverse for the bulk), from
* SkyWater's SKY130 device documentation ("Operating Voltages where SPICE
* models are valid"): the range in which the models are valid, not a
* reliability limit. No gate-bulk figure stands there: this deck holds
* |Vgb| to the same 1.95 V, as the oxide's voltage wherever the channel is
* not inverted (a varactor's gate against its well in accumulation). For
* each device of a group the deck reads |Vgs|, |Vgd|, |Vgb|, |Vds| and
* the larger of |Vdb| and |Vsb| (term db) over every point's window and
* keeps the worst of each term in each group: bank (the four switches,
* their pull-down and pull-up NMOS and their inverters), core (the NMOS
* and PMOS pairs), tail (the tail, the diode and their enable switches
* Mten, Mden), var (the four varactor groups: gate, source-drain node,
* n-well on vtune) and ben (the bias string's switch Mben). The device
* list (dvt, in the control block) names each device's four nodes; a node
* that is not found there leaves 99 V in its place and fails the point
* (its frequency is written as 0, and meas/osc.py then fails the run).
*
* Figures printed by this deck (mA, V, mV, ns):
*   i_vco_ma         oscillator supply current (band 8, vtune 0.9 V)
*   i_ref_vco_ua     the bias block's current into the oscillator's iref
*                    (the same point)
*   vamp_min_v       smallest single-ended peak amplitude at tp over every
*                    swept point (all 16 bands, vt_lo to vt_hi)
*   vcm_min_v, vcm_max_v  range of the mean level of tp over all points
*   vt_ripple_mv     largest peak-to-peak of vtune over the measuring
*                    windows (the tank's kick-back behind the filter)
*   vdev_max_v       the worst device voltage of every group and term
*                    above, over every swept point
*   vdev_bank_v, vdev_core_v, vdev_var_v  the worst of each group's terms
* The figures below are printed with the settling runs only (not in the
* characteriser's sweeps, settle_runs = 0, whose figures are joined by a
* fixed list in model/characterise.py):
*   vdev_G_T_v       the worst |V| of term T (gs, gd, gb, ds, db) in group
*                    G (bank, core, tail, var, ben) over the sweep
*   vdev_tail_v, vdev_ben_v  the worst of those groups' terms
*   vamp_min_band, vamp_min_vtune_v  the band code and the vtune source
*                    of the point that gives vamp_min_v
*   settle_en_0p1pct_ns, settle_en_0p01pct_ns     en rising to 0.1 % / 0.01 %
*   settle_b7b8_0p1pct_ns, settle_b7b8_0p01pct_ns band code 7 -> 8
*   settle_b7b3_0p1pct_ns, settle_b7b3_0p01pct_ns band code 7 -> 3
*   i_vtune_max_ua   largest magnitude of the DC current into vtune, en high
*                    (uA; the runs above at 0.2 to 1.6 V)
*   i_vtune_wide_max_ua  the same over all their points, 0 V to vdd
*   i_vtune_off_max_ua  the same with en low (operating points)
*   vdev_var_wide_v  the varactors' worst device voltage over the en-high
*                    current runs, 0 V to vdd, and vdev_var_wide_T_v by
*                    term; vdev_wide_max_v the worst of every group there
*   vamp_wide_min_v, vamp_wide_min_band, vamp_wide_min_vtune_v  the
*                    smallest amplitude over those runs, with its band and
*                    vtune source
* The tuning figures (f_lo_ghz, f_hi_ghz, overlap_min_pct, worst_pair_band,
* kvco_bNN_mhz_v, fmin_bNN_ghz, fmax_bNN_ghz, vt4g_bNN_v, kvco4g_bNN_mhz_v,
* kratio_bNN, kratio_max, monotonic) are not computed here: signoff runs
* "python3 -m meas.osc osc_tuning.dat" as this bench's post script, which
* reads the data file from the run folder ($SIGNOFF_DIR) and defines them
* (see meas/osc.py). It fails, printing no figure, on a table with a
* 0 GHz point, a missing band or a short sweep, so a point that failed to
* measure fails the run.
* Data file osc_tuning.dat in the run folder: band vtune f_ghz a line.
* Run time at one corner on one core: 17.4 / 17.7 / 19.0 min wall clock at
* typical / slow / fast (signoff sim, the three corners side by side, the
* machine's cores shared with several other runs; the device checks and
* the runs at 0 V and vdd added to it; the sweep of 16 x 5 points about
* 10 to 11 min of it).

.param vt_lo=0.4 vt_hi=1.4 vt_set=0.9
.param t_set=10n t_stop=16.2n
.param sen=0 d0=0 d1=0 d2=0 d3=0
* the tank's held level: its running mean in the sweep and the band runs,
* its off-state level (vdd - 0.03 V, the operating point with en low) in
* the start-up run
.param vcm0={(1.03 + 0.8*(vdd - 1.8))*(1 - sen) + (vdd - 0.03)*sen}
.param t_en=1n t_sw=15n t_run_en=400n t_run_sw=90n
.param t_iv_set=20n t_iv_stop=32n
.csparam vt_lo={vt_lo}
.csparam vt_hi={vt_hi}
.csparam vt_set={vt_set}
.csparam t_set={t_set}
.csparam t_stop={t_stop}
.csparam t_en={t_en}
.csparam t_sw={t_sw}
.csparam t_run_en={t_run_en}
.csparam t_run_sw={t_run_sw}
.csparam t_iv_set={t_iv_set}
.csparam t_iv_stop={t_iv_stop}
.csparam vddc={vdd}
* The band codes swept (the first and how many) and whether the settling
* runs follow: here the whole sweep and the runs, as this bench's rows need;
* the loop bench's characterisation (model/characterise.py) sweeps its
* preset band alone, with no settling run, and replaces this line to do so.
.param sweep_first=0 sweep_count=16 settle_runs=1
.csparam sweep_first={sweep_first}
.csparam sweep_count={sweep_count}
.csparam settle_runs={settle_runs}

Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
* the bias block, as in the loop: 100 uA to the oscillator (read by the 0 V
* source Vmvco), 50 uA to the divider
Venb enbs 0 {vdd}
Renb enbs en_bias 1k
xbias en_bias ib_cp ib_vco iref2 ib_div ib_bi ib_bq ib_bib ib_bqb ib_bfb vdd 0 bias
c_wire_ib_vco ib_vco 0 22.5f
c_wire_ib_cml iref2 0 22.5f
Vmvco ib_vco iref 0
* unused bias outputs: diode loads as the receiving blocks' iref diodes
* (cp W/L 3/2 x 4, div2_cml 4/0.5, cml2cmos 4/2)
Xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4
Xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbi ib_bi ib_bi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbib ib_bib ib_bib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbqb ib_bqb ib_bqb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdbfb ib_bfb ib_bfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en: high in the sweep; in the start-up run (sen = 1) low until t_en
Ven en0 0 {vdd}
Vens en1 en0 pwl(0 {-vdd*sen} {t_en} {-vdd*sen} {t_en + 50p} 0)
Ren en1 en 1k
* tuning source on the loop filter's input, as the pump is in the loop
Vt vt0 0 0.9
Rt vt0 vt_src 100
Xlf vt_src vtlf 0 lf
* the current into the oscillator's tuning input
Vivt vtlf vtune 0
c_wire_vtune vtune 0 30f
* ground as a node vector for the device voltage checks (z0)
Vz0 z0 0 0
* band code: dc levels (the sweep) in series with the steps of the
* band-change runs (d0..d3 = -1, 0 or +1 at t_sw; all 0 in the sweep)
Vb0 b00 0 0
Vb1 b10 0 0
Vb2 b20 0 0
Vb3 b30 0 0
Vbs0 b01 b00 pwl(0 0 {t_sw} 0 {t_sw + 50p} {d0*vdd})
Vbs1 b11 b10 pwl(0 0 {t_sw} 0 {t_sw + 50p} {d1*vdd})
Vbs2 b21 b20 pwl(0 0 {t_sw} 0 {t_sw + 50p} {d2*vdd})
Vbs3 b31 b30 pwl(0 0 {t_sw} 0 {t_sw + 50p} {d3*vdd})
Rb0 b01 band0 1k
Rb1 b11 band1 1k
Rb2 b21 band2 1k
Rb3 b31 band3 1k
* start-up kick of the start-up run (0.4 fC into tp at t_en)
Ikick 0 tp pulse(0 {20u*sen} {t_en} 5p 5p 20p 1)

Xvco tp tn vtune band0 band1 band2 band3 en iref vddv 0 vco
Xcoil tp tn 0 coil
Xdiv tp tn ip in qp qn iref2 vdd 0 div2_cml
c_wire_tp tp 0 7.5f
c_wire_tn tn 0 7.5f

.ic v(tp)={vcm0 + 0.001} v(tn)={vcm0 - 0.001}

.control
set num_threads=1
option method=trap
let vlo = vt_lo
let vhi = vt_hi
let npt = 5
let nb = 16
let fv = vector(nb*npt)*0
let amp = vector(nb*npt)*0
let cmv = vector(nb*npt)*0
let vtv = vector(nb*npt)*0
let vtr = 0
let ivco = 0
let iref_vco = 0
let bad = 0
set respl = $curplot
* The devices whose terminal voltages are watched, five words each: the
* group (0: the bank's switches, pull devices and inverters; 1: the core
* pairs; 2: the tail, the diode and their enable switches; 3: the
* varactors; 4: the bias string's switch Mben), then the drain, gate,
* source and bulk nodes (z0 is ground, through Vz0). For each group and
* term the worst |V| over the measuring window: gs, gd, gb, ds, and db
* (the larger of drain and source to bulk), stored group by group in
* vdt (sweep) and vwt (the tuning input's en-high runs), index 5*group +
* term. A node that is not found leaves 99 V in its place, so that the
* point fails rather than reading low.
* Msw0
set dvt = ( 0 xvco.ca0 band0 xvco.cb0 z0 )
* Mpda0
set dvt = ( $dvt 0 xvco.ca0 band0 xvco.vbz z0 )
* Mpdb0
set dvt = ( $dvt 0 xvco.cb0 band0 xvco.vbz z0 )
* Mpua0
set dvt = ( $dvt 0 xvco.npua0 xvco.bandb0 xvco.vbl z0 )
* Mpub0
set dvt = ( $dvt 0 xvco.npub0 xvco.bandb0 xvco.vbl z0 )
* Minp0
set dvt = ( $dvt 0 xvco.bandb0 band0 vddv vddv )
* Minn0
set dvt = ( $dvt 0 xvco.bandb0 band0 z0 z0 )
* Msw1
set dvt = ( $dvt 0 xvco.ca1 band1 xvco.cb1 z0 )
* Mpda1
set dvt = ( $dvt 0 xvco.ca1 band1 xvco.vbz z0 )
* Mpdb1
set dvt = ( $dvt 0 xvco.cb1 band1 xvco.vbz z0 )
* Mpua1
set dvt = ( $dvt 0 xvco.npua1 xvco.bandb1 xvco.vbl z0 )
* Mpub1
set dvt = ( $dvt 0 xvco.npub1 xvco.bandb1 xvco.vbl z0 )
* Minp1
set dvt = ( $dvt 0 xvco.bandb1 band1 vddv vddv )
* Minn1
set dvt = ( $dvt 0 xvco.bandb1 band1 z0 z0 )
* Msw2
set dvt = ( $dvt 0 xvco.ca2 band2 xvco.cb2 z0 )
* Mpda2
set dvt = ( $dvt 0 xvco.ca2 band2 xvco.vbz z0 )
* Mpdb2
set dvt = ( $dvt 0 xvco.cb2 band2 xvco.vbz z0 )
* Mpua2
set dvt = ( $dvt 0 xvco.npua2 xvco.bandb2 xvco.vbl z0 )
* Mpub2
set dvt = ( $dvt 0 xvco.npub2 xvco.bandb2 xvco.vbl z0 )
* Minp2
set dvt = ( $dvt 0 xvco.bandb2 band2 vddv vddv )
* Minn2
set dvt = ( $dvt 0 xvco.bandb2 band2 z0 z0 )
* Msw3
set dvt = ( $dvt 0 xvco.ca3 band3 xvco.cb3 z0 )
* Mpda3
set dvt = ( $dvt 0 xvco.ca3 band3 xvco.vbz z0 )
* Mpdb3
set dvt = ( $dvt 0 xvco.cb3 band3 xvco.vbz z0 )
* Mpua3
set dvt = ( $dvt 0 xvco.npua3 xvco.bandb3 xvco.vbl z0 )
* Mpub3
set dvt = ( $dvt 0 xvco.npub3 xvco.bandb3 xvco.vbl z0 )
* Minp3
set dvt = ( $dvt 0 xvco.bandb3 band3 vddv vddv )
* Minn3
set dvt = ( $dvt 0 xvco.bandb3 band3 z0 z0 )
* Mn1
set dvt = ( $dvt 1 tp tn xvco.tail z0 )
* Mn2
set dvt = ( $dvt 1 tn tp xvco.tail z0 )
* Mp1
set dvt = ( $dvt 1 tp tn vddv vddv )
* Mp2
set dvt = ( $dvt 1 tn tp vddv vddv )
* Mdio
set dvt = ( $dvt 2 iref iref xvco.nds z0 )
* Mden
set dvt = ( $dvt 2 xvco.nds en z0 z0 )
* Mtail
set dvt = ( $dvt 2 xvco.tail iref xvco.nts z0 )
* Mten
set dvt = ( $dvt 2 xvco.nts en z0 z0 )
* Mva1
set dvt = ( $dvt 3 xvco.sda1 xvco.ga1 xvco.sda1 vtune )
* Mvb1
set dvt = ( $dvt 3 xvco.sdb1 xvco.gb1 xvco.sdb1 vtune )
* Mva2
set dvt = ( $dvt 3 xvco.sda2 xvco.ga2 xvco.sda2 vtune )
* Mvb2
set dvt = ( $dvt 3 xvco.sdb2 xvco.gb2 xvco.sdb2 vtune )
* Mben
set dvt = ( $dvt 4 xvco.vbl en xvco.vbls z0 )
let ndvw = 0
foreach dvq $dvt
  let ndvw = ndvw + 1
end
let ndv = ndvw/5
let vdt = vector(25)*0
let vwt = vector(25)*0
set grpn = ( bank core tail var ben )
set trmn = ( gs gd gb ds db )
echo "band vtune_v f_ghz" > osc_tuning.dat
let code = sweep_first
while code < sweep_first + sweep_count
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter Vb0 dc = b0*vddc
  alter Vb1 dc = b1*vddc
  alter Vb2 dc = b2*vddc
  alter Vb3 dc = b3*vddc
  let k = 0
  while k < npt
    let vtn = vlo + (vhi - vlo)*k/(npt - 1)
    alter Vt dc = vtn
    tran 4.4p $&t_stop 0 4.4p
    set tpl = $curplot
    let vd = v(tp) - v(tn)
    let ta = -1
    let tb = -1
    let vmx = -1
    let vmn = -1
    let vav = -1
    let iav = 1
    let vtp = -1
    meas tran ta when vd=0 rise=1 td=$&t_set >> meas.log
    meas tran tb when vd=0 rise=21 td=$&t_set >> meas.log
    meas tran vmx max v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran vmn min v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran vav avg v(tp) from=$&t_set to=$&t_stop >> meas.log
    meas tran iav avg i(Vddv) from=$&t_set to=$&t_stop >> meas.log
    let irf = -1
    meas tran irf avg i(Vmvco) from=$&t_set to=$&t_stop >> meas.log
    meas tran vtp pp v(vtune) from=$&t_set to=$&t_stop >> meas.log
    let wm = time ge $&t_set
    let dvx = vector(25)*0
    let idv = 1
    while idv <= ndv
      let iw = 5*idv - 4
      set swg = "$&iw"
      let iw = iw + 1
      set swd = "$&iw"
      let iw = iw + 1
      set swt = "$&iw"
      let iw = iw + 1
      set sws = "$&iw"
      let iw = iw + 1
      set swb = "$&iw"
      let vd_ = 0*time + 99
      let vd_ = v($dvt[$swd])
      let vg_ = 0*time + 99
      let vg_ = v($dvt[$swt])
      let vs_ = 0*time + 99
      let vs_ = v($dvt[$sws])
      let vb_ = 0*time + 99
      let vb_ = v($dvt[$swb])
      let jg = 5*$dvt[$swg]
      let w = vecmax(wm*abs(vg_ - vs_))
      let dvx[jg] = 0.5*(dvx[jg] + w + abs(dvx[jg] - w))
      let w = vecmax(wm*abs(vg_ - vd_))
      let dvx[jg + 1] = 0.5*(dvx[jg + 1] + w + abs(dvx[jg + 1] - w))
      let w = vecmax(wm*abs(vg_ - vb_))
      let dvx[jg + 2] = 0.5*(dvx[jg + 2] + w + abs(dvx[jg + 2] - w))
      let w = vecmax(wm*abs(vd_ - vs_))
      let dvx[jg + 3] = 0.5*(dvx[jg + 3] + w + abs(dvx[jg + 3] - w))
      let w = vecmax(wm*abs(vd_ - vb_))
      let dvx[jg + 4] = 0.5*(dvx[jg + 4] + w + abs(dvx[jg + 4] - w))
      let w = vecmax(wm*abs(vs_ - vb_))
      let dvx[jg + 4] = 0.5*(dvx[jg + 4] + w + abs(dvx[jg + 4] - w))
      let idv = idv + 1
    end
    let dvok = 1
    if vecmax(dvx) > 50
      let dvok = 0
    end
    if vecmax(dvx[0,4]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[5,9]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[10,14]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[15,19]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[20,24]) <= 0
      let dvok = 0
    end
    let fcur = 0
    if ta > 0
      if tb > ta
        let fcur = 20/(tb - ta)/1e9
      end
    end
    if dvok = 0
      let fcur = 0
    end
    if vtp < 0
      let fcur = 0
    end
    set fs = "$&fcur"
    set s_mx = "$&vmx"
    set s_mn = "$&vmn"
    set s_av = "$&vav"
    set s_iv = "$&iav"
    set s_ir = "$&irf"
    set s_vt = "$&vtp"
    setplot $respl
    let idx = code*npt + k
    let jj = 0
    while jj < 25
      let vdt[jj] = 0.5*(vdt[jj] + {$tpl}.dvx[jj] + abs(vdt[jj] - {$tpl}.dvx[jj]))
      let jj = jj + 1
    end
    let vtv[idx] = vtn
    let fv[idx] = $fs
    if fv[idx] <= 0
      let bad = bad + 1
    end
    let fo = fv[idx]
    echo "$&code $&vtn $&fo" >> osc_tuning.dat
    destroy $tpl
    setplot $respl
    let amp[idx] = (($s_mx) - ($s_mn))/2
    let cmv[idx] = $s_av
    if $s_vt > vtr
      let vtr = $s_vt
    end
    if code = 8
      if k = 2
        let ivco = -1*($s_iv)*1e3
        let iref_vco = ($s_ir)*1e6
      end
    end
    let k = k + 1
  end
  let code = code + 1
end

if bad > 0
  echo "ERROR: $&bad sweep points gave no frequency (written as 0 GHz in osc_tuning.dat)"
end
* over the swept points only
let i0 = sweep_first*npt
let amin = amp[i0]
let iamin = i0
let cmin = cmv[i0]
let cmax = cmv[i0]
let i = i0 + 1
while i < (sweep_first + sweep_count)*npt
  if amp[i] < amin
    let amin = amp[i]
    let iamin = i
  end
  if cmv[i] < cmin
    let cmin = cmv[i]
  end
  if cmv[i] > cmax
    let cmax = cmv[i]
  end
  let i = i + 1
end
let vdmax = vecmax(vdt)
let vbank = vecmax(vdt[0,4])
let vcore = vecmax(vdt[5,9])
let vtail = vecmax(vdt[10,14])
let vvar = vecmax(vdt[15,19])
let vben = vecmax(vdt[20,24])
let vtrm = vtr*1e3
* the supply current is read at band 8 (0.9 V): printed where band 8 is swept
if sweep_first <= 8
  if sweep_first + sweep_count > 8
    echo "i_vco_ma = $&ivco"
  end
end
echo "i_ref_vco_ua = $&iref_vco"
echo "vamp_min_v = $&amin"
echo "vcm_min_v = $&cmin"
echo "vcm_max_v = $&cmax"
echo "vt_ripple_mv = $&vtrm"
echo "vdev_max_v = $&vdmax"
echo "vdev_core_v = $&vcore"
echo "vdev_var_v = $&vvar"
echo "vdev_bank_v = $&vbank"

if settle_runs > 0
* --- the tuning input's DC current and the device voltages over the pump's
* whole output range: en high, bands 0 and 15, 0 V to vdd ---
echo "band vtune_v en i_ua vvar_v amp_v" > osc_vtune_current.dat
let ivmax = -1
let ivend = -1
let ivoff = -1
let vvw = -1
let awmin = 10
let awb = -1
let awv = -1
let nivt = 0
let ivbad = 0
compose ivb values 0 15
compose ivv values 0 0.2 0.4 0.9 1.4 1.6 $&vddc
let jb = 0
while jb < length(ivb)
  let code = ivb[jb]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter Vb0 dc = b0*vddc
  alter Vb1 dc = b1*vddc
  alter Vb2 dc = b2*vddc
  alter Vb3 dc = b3*vddc
  let jv = 0
  while jv < length(ivv)
    let vtn = ivv[jv]
    alter Vt dc = vtn
    tran 4.4p $&t_iv_stop 0 4.4p
    set tpl = $curplot
    let vd = v(tp) - v(tn)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&t_iv_set >> meas.log
    meas tran tb when vd=0 rise=41 td=$&t_iv_set >> meas.log
    let iva = 0
    let ok = 0
    if ta > 0
      if tb > ta
        let ok = 1
      end
    end
    let vmx = -1
    let vmn = 10
    if ok = 1
      meas tran iva avg i(Vivt) from=ta to=tb >> meas.log
      meas tran vmx max v(tp) from=ta to=tb >> meas.log
      meas tran vmn min v(tp) from=ta to=tb >> meas.log
    end
    let wm = time ge $&t_iv_set
    let dvx = vector(25)*0
    let idv = 1
    while idv <= ndv
      let iw = 5*idv - 4
      set swg = "$&iw"
      let iw = iw + 1
      set swd = "$&iw"
      let iw = iw + 1
      set swt = "$&iw"
      let iw = iw + 1
      set sws = "$&iw"
      let iw = iw + 1
      set swb = "$&iw"
      let vd_ = 0*time + 99
      let vd_ = v($dvt[$swd])
      let vg_ = 0*time + 99
      let vg_ = v($dvt[$swt])
      let vs_ = 0*time + 99
      let vs_ = v($dvt[$sws])
      let vb_ = 0*time + 99
      let vb_ = v($dvt[$swb])
      let jg = 5*$dvt[$swg]
      let w = vecmax(wm*abs(vg_ - vs_))
      let dvx[jg] = 0.5*(dvx[jg] + w + abs(dvx[jg] - w))
      let w = vecmax(wm*abs(vg_ - vd_))
      let dvx[jg + 1] = 0.5*(dvx[jg + 1] + w + abs(dvx[jg + 1] - w))
      let w = vecmax(wm*abs(vg_ - vb_))
      let dvx[jg + 2] = 0.5*(dvx[jg + 2] + w + abs(dvx[jg + 2] - w))
      let w = vecmax(wm*abs(vd_ - vs_))
      let dvx[jg + 3] = 0.5*(dvx[jg + 3] + w + abs(dvx[jg + 3] - w))
      let w = vecmax(wm*abs(vd_ - vb_))
      let dvx[jg + 4] = 0.5*(dvx[jg + 4] + w + abs(dvx[jg + 4] - w))
      let w = vecmax(wm*abs(vs_ - vb_))
      let dvx[jg + 4] = 0.5*(dvx[jg + 4] + w + abs(dvx[jg + 4] - w))
      let idv = idv + 1
    end
    let dvok = 1
    if vecmax(dvx) > 50
      let dvok = 0
    end
    if vecmax(dvx[0,4]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[5,9]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[10,14]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[15,19]) <= 0
      let dvok = 0
    end
    if vecmax(dvx[20,24]) <= 0
      let dvok = 0
    end
    if dvok = 0
      let ok = 0
    end
    let xv = vecmax(dvx[15,19])
    let aw = (vmx - vmn)/2
    set s_ok = "$&ok"
    set s_iv = "$&iva"
    set s_xv = "$&xv"
    set s_aw = "$&aw"
    setplot $respl
    if $s_ok = 1
      let jj = 0
      while jj < 25
        let vwt[jj] = 0.5*(vwt[jj] + {$tpl}.dvx[jj] + abs(vwt[jj] - {$tpl}.dvx[jj]))
        let jj = jj + 1
      end
    end
    destroy $tpl
    if $s_ok = 1
      let ivu = ($s_iv)*1e6
      echo "$&code $&vtn 1 $&ivu $s_xv $s_aw" >> osc_vtune_current.dat
      if vtn > 0.1
        if vtn < 1.7
          if abs(ivu) > ivmax
            let ivmax = abs(ivu)
          end
        end
      end
      if abs(ivu) > ivend
        let ivend = abs(ivu)
      end
      if $s_aw < awmin
        let awmin = $s_aw
        let awb = code
        let awv = vtn
      end
      let nivt = nivt + 1
    else
      let ivbad = ivbad + 1
    end
    let jv = jv + 1
  end
  let jb = jb + 1
end
let vvw = vecmax(vwt[15,19])
let vww = vecmax(vwt)
* en low: the start-up run's off state (sen = 1: en low at time 0)
alterparam sen = 1
reset
alter Vb0 dc = vddc
alter Vb1 dc = vddc
alter Vb2 dc = vddc
alter Vb3 dc = 0
compose ivo values 0.2 0.9 1.6
let jv = 0
let noff = 0
while jv < length(ivo)
  let vtn = ivo[jv]
  alter Vt dc = vtn
  op
  set tpl = $curplot
  let ivu = i(Vivt)*1e6
  set s_iv = "$&ivu"
  setplot $respl
  destroy $tpl
  let ivu = $s_iv
  echo "7 $&vtn 0 $&ivu 0 0" >> osc_vtune_current.dat
  if abs(ivu) > ivoff
    let ivoff = abs(ivu)
  end
  let noff = noff + 1
  let jv = jv + 1
end
* the sweep's figures by device group and term, and where its smallest
* amplitude is (printed here only: the characteriser's sweeps, with
* settle_runs = 0, print the sweep figures above alone)
let jg = 0
while jg < 5
  let jt = 0
  while jt < 5
    let x = vdt[5*jg + jt]
    let g1 = jg + 1
    let t1 = jt + 1
    set sg1 = "$&g1"
    set st1 = "$&t1"
    echo "vdev_$grpn[$sg1]_$trmn[$st1]_v = $&x"
    let jt = jt + 1
  end
  let jg = jg + 1
end
echo "vdev_tail_v = $&vtail"
echo "vdev_ben_v = $&vben"
let amb = floor(iamin/npt)
let amv = vtv[iamin]
echo "vamp_min_band = $&amb"
echo "vamp_min_vtune_v = $&amv"
if ivbad > 0
  echo "ERROR: $&ivbad of the tuning input's current and device voltage runs gave no whole cycles or no device voltage"
else
  echo "i_vtune_max_ua = $&ivmax"
  echo "i_vtune_wide_max_ua = $&ivend"
  echo "vdev_var_wide_v = $&vvw"
  let jt = 0
  while jt < 5
    let x = vwt[15 + jt]
    let t1 = jt + 1
    set st1 = "$&t1"
    echo "vdev_var_wide_$trmn[$st1]_v = $&x"
    let jt = jt + 1
  end
  echo "vdev_wide_max_v = $&vww"
  echo "vamp_wide_min_v = $&awmin"
  echo "vamp_wide_min_band = $&awb"
  echo "vamp_wide_min_vtune_v = $&awv"
end
if noff = 3
  echo "i_vtune_off_max_ua = $&ivoff"
else
  echo "ERROR: the en-low operating points of the tuning input's current did not all run"
end
* --- settling runs: 0 = en rising, 1 = band 7 -> 8, 2 = band 7 -> 3 ---
* each run re-reads the circuit (reset) with its parameters, then sets
* band 7 and vt_set
let sres = vector(6)*0
let sok = vector(3)*0
let r = 0
while r < 3
  if r = 0
    alterparam sen = 1
    let tev = t_en
    let trun = t_run_en
  end
  if r = 1
    alterparam sen = 0
    alterparam d0 = -1
    alterparam d1 = -1
    alterparam d2 = -1
    alterparam d3 = 1
    let tev = t_sw
    let trun = t_run_sw
  end
  if r = 2
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d2 = -1
    alterparam d3 = 0
    let tev = t_sw
    let trun = t_run_sw
  end
  reset
  alter Vt dc = vt_set
  alter Vb0 dc = vddc
  alter Vb1 dc = vddc
  alter Vb2 dc = vddc
  alter Vb3 dc = 0
  tran 4.4p $&trun 0 4.4p
  set tpl = $curplot
  let vd = v(tp) - v(tn)
  let tfa = -1
  let tfb = -1
  let tfs = trun - 6n
  meas tran tfa when vd=0 rise=1 td=$&tfs >> meas.log
  meas tran tfb when vd=0 rise=17 td=$&tfs >> meas.log
  let ok = 0
  if tfa > 0
    if tfb > tfa
      let ok = 1
    end
  end
  let last1 = tev
  let last2 = tev
  if ok = 1
    let ffin = 16/(tfb - tfa)
    let tw = tev - 2n
    if tw < 0
      let tw = 0
    end
    let tend = trun - 6.5n
    while tw < tend
      let t1 = -1
      let t2 = -1
      meas tran t1 when vd=0 rise=1 td=$&tw >> meas.log
      meas tran t2 when vd=0 rise=9 td=$&tw >> meas.log
      let err = 1
      if t1 > 0
        if t2 > t1
          let err = abs(8/(t2 - t1)/ffin - 1)
        end
      end
      let tcl = t2
      if t2 < tw
        let tcl = tw + 2n
      end
      if err > 1e-3
        let last1 = tcl
      end
      if err > 1e-4
        let last2 = tcl
      end
      let tw = tw + 0.5n
    end
  end
  let s1 = (last1 - tev)*1e9
  let s2 = (last2 - tev)*1e9
  let lim = trun - 15n
  set s_ok = "$&ok"
  set s_s1 = "$&s1"
  set s_s2 = "$&s2"
  set s_l2 = "$&last2"
  set s_lim = "$&lim"
  setplot $respl
  destroy $tpl
  let sres[2*r] = $s_s1
  let sres[2*r + 1] = $s_s2
  if $s_ok = 1
    if $s_l2 < $s_lim
      let sok[r] = 1
    end
  end
  let r = r + 1
end
let x1 = sres[0]
let x2 = sres[1]
if sok[0] = 1
  echo "settle_en_0p1pct_ns = $&x1"
  echo "settle_en_0p01pct_ns = $&x2"
else
  echo "ERROR: the start-up run gave no final frequency or did not settle to 0.01 % within 15 ns of its end"
end
let x1 = sres[2]
let x2 = sres[3]
if sok[1] = 1
  echo "settle_b7b8_0p1pct_ns = $&x1"
  echo "settle_b7b8_0p01pct_ns = $&x2"
else
  echo "ERROR: the band 7 -> 8 run gave no final frequency or did not settle to 0.01 % within 15 ns of its end"
end
let x1 = sres[4]
let x2 = sres[5]
if sok[2] = 1
  echo "settle_b7b3_0p1pct_ns = $&x1"
  echo "settle_b7b3_0p01pct_ns = $&x2"
else
  echo "ERROR: the band 7 -> 3 run gave no final frequency or did not settle to 0.01 % within 15 ns of its end"
end
end
.endc
.end
