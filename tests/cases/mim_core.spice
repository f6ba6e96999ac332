* lna_core, extracted by Magic
.subckt lna_core GIN SRC DRN OUTP OUTN GSEL VDD VSS
X1 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95
Cw0 DRN VDD 2.83175e-14
Cw9 GIN xstage_gate 1.6443e-13
Cw16 OUTN OUTP 1.85751e-14
Cw17 OUTP VSS 4.1e-15
.ends lna_core
