* merge_fingers.spice   four fingers of one mirror, one turned round, and its neighbours
.subckt mirror d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
X2 s g d b sky130_fd_pr__nfet_01v8 ad=3.0 pd=10 as=1.0 ps=6 w=5 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
X5 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=2 l=0.15
X6 d s s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
X7 d g s b sky130_fd_pr__pfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
X8 d s sky130_fd_pr__res_high_po_0p35 l=20
C1 d s 1.5f
.ends mirror
