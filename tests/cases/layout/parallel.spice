* three unit cells in parallel (Magic puts the net's diffusion on the first),
* one of them drawn the other way round, a fourth of another width, a resistor
.subckt top d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=9 pd=30 as=0 ps=0 w=3 l=2
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=6 ps=18 w=3 l=2
X2 s g d b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=3 l=2
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=2.92 l=2
X4 d s b sky130_fd_pr__res_high_po_0p35 l=50
C0 d b 1.5f
.ends
