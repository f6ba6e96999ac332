* ----------------------------------------------------------------------------
* margins_cells.spice   a few devices of each leaf
* ----------------------------------------------------------------------------

.subckt lna_stage GIN SRC DRN VBN VCAS VSTEER VDD VSS
XM1 CASC GATE SRC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64
XML1 DRN VCAS CASC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
XMD3 VDD VSTEER CASC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
XCD DRN VDD sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 MF=1 m=1
.ends
.subckt lna_bias VBN VCAS IREF VDD VSS
XMP4 VCAS pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=320 nf=64
XMC1 VCAS VCAS cascode_foot VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XRC1 VSS cascode_foot VSS sky130_fd_pr__res_high_po_1p41 L=32 mult=1 m=1
.ends
.subckt lna_steer GSEL IREF VSTEER VDD VSS
XMSWP VSTEER high_gain IREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2
XMS1 IREF IREF leg_foot1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
.ends
.subckt lna_decap VDD VSS
XMC1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1000 nf=200
.ends
