noise_buf: a phase buffer's first stage at its switching point, its noise and its gain (noise-budget deck)
* model/noise.py completes and runs this deck at the corner that signoff
* names: the corner's models ($SIGNOFF_HEADER), the leaf blocks
* ($SIGNOFF_NETLIST), then this text.
*
* Circuit: one cml2cmos (analog/cml2cmos.spice) into 150 fF of clock spine,
* 50 uA into its iref; inp and inn held at the divider's output level
* (v_cm, 1.52 V at 1.8 V, scaled with the supply) through 280 ohm each, the
* divider's output resistance (the cml2cmos development runs' source). The
* buffer's first stage is a differential pair on inp and inn; with both
* inputs at the same level it sits where its output a1 crosses (the pair's
* two outputs equal): the switching point at which its noise becomes the
* edge's jitter. The ac source drives inp alone, so buf_gain_a1 is the
* gain from one side; model/noise.py takes the edge's slope at a1 as that
* gain times one side's slope, where both sides move: half the true
* slope, so the buffers' share of the jitter is overstated about twice (a
* pessimistic estimate, kept). model/noise.py counts every divider and
* buffer stage of a path as one such first stage (FB_STAGES, OUT_STAGES).
* Runs: op; ac at 2 GHz (the gain from the input source to the first
* stage's output a1); .noise of v(xb.a1) from 1 kHz to 20 GHz, 10 points a
* decade, integrated (noise2's onoise_total: the rms noise at a1, the
* 280 ohm sources' share included).
* Writes nz_buf.txt (wrdata: frequency, onoise_spectrum V/rtHz at a1).
* Prints buf_gain_a1 (V/V at 2 GHz), buf_vn_a1_v (V rms), buf_va1_v (a1's
* DC level).

.param v_cm={1.52*vdd/1.8}
Vdd vdd 0 {vdd}
Vin ins 0 dc {v_cm} ac 1
Rin ins inp 280
Vinn inns 0 dc {v_cm}
Rinn inns inn 280
Iref vdd iref 50u
Xb inp inn out iref vdd 0 cml2cmos
Cl out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let va1 = v(xb.a1)
echo "buf_va1_v = $&va1"
destroy all
ac lin 1 2e9 2e9
let g = abs(v(xb.a1))
echo "buf_gain_a1 = $&g"
destroy all
noise v(xb.a1) Vin dec 10 1e3 2e10
setplot previous
wrdata nz_buf.txt onoise_spectrum
setplot noise2
let vn = onoise_total
echo "buf_vn_a1_v = $&vn"
quit 0
.endc
.end
