* merge_no_ends.spice   a subcircuit that is cut off
.subckt cut d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15
