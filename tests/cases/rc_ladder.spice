* two fingers fed from a capacitor plate through one wire: 1 ohm, then
* 2 ohm to each finger, so 2.0 ohm from the plate to both fingers
.subckt core P G S VSS
X1 n__t1 G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 n__t2 G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 P n__t0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R1 n__t0 n 1.0
R2 n n__t1 2.0
R3 n n__t2 2.0
R4 n__t0 n__x 5.0
R5 n__y n__z 1.0
R6 S S__t1 0.5
.ends core
