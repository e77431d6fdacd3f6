* Test input made here (tests/test_noise.py): a cut-down oscillator subcircuit
* with the varactor groups of analog/vco.spice's present netlist (16 and 11
* units of W = 3, L = 1 a side); no other device.
.subckt vco tp tn vtune band0 band1 band2 band3 en iref vdd vss
XCca1 tp ga1 sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1
XMva1 sda1 ga1 sda1 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16
XMvb1 sdb1 gb1 sdb1 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=11 m=11
XMva2 sda2 ga2 sda2 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16
XMvb2 sdb2 gb2 sdb2 vtune sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=11 m=11
XRsa1 sda1 vtune vss sky130_fd_pr__res_high_po_0p35 L=3.9
.ends vco
