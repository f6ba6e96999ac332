* merge_turned_nrd.spice   two fingers, the second turned, with nrd and nrs
.subckt turned d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 nrd=0.1 nrs=0.3 w=5 l=0.15
X2 s g d b sky130_fd_pr__nfet_01v8 ad=3.0 pd=10 as=1.0 ps=6 nrd=0.3 nrs=0.1 w=5 l=0.15
.ends turned
