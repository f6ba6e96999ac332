* merge_suffixes.spice   SPICE scale suffixes on junction figures
.subckt pair d g s b
X1 d g s b sky130_fd_pr__pfet_01v8_lvt ad=406.99 pd=2.97k as=0.5 ps=1500m w=5 l=2
X2 d g s b sky130_fd_pr__pfet_01v8_lvt ad=0.01 pd=30 as=0.5 ps=1.5 w=5 l=2
.ends pair
