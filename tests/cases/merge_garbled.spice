* merge_garbled.spice   a parameter with no value
.subckt broken d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15 nrd
.ends broken
