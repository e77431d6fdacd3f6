* meas: a small wrdata file for the reader's test (tests/test_meas_wave.py).
* Made by running, in this folder: ngspice -b rc_pulse.cir
* A 1.8 V pulse (5 ns period, 50% duty) through 1 kohm into 1 pF.
V1 in 0 PULSE(0 1.8 1n 100p 100p 2.4n 5n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 50p 12n
let diff = v(in)-v(out)
wrdata rc_pulse.txt v(in) v(out) diff i(v1)
.endc
.end
