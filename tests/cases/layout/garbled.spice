.subckt top d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=
.ends
