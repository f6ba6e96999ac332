v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tune.sch   tuning capacitor across the transformer secondary} 0 -260 0 0 0.4 0.4 {}
T {C_t 331 fF is C_topt 431 fF from 'python -m balun design' less the mixer's 0.1 pF.
The halves are antiparallel so that each output sees the same bottom plate.} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 W=8.95 L=8.95 MF=1 spiceprefix=X}
T {165.6 fF half, simulated with the edge term} 340 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=C2 W=8.95 L=8.95 MF=1 spiceprefix=X}
T {165.6 fF half, simulated with the edge term} 340 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 130 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} 300 190 0 0 {name=l4 lab=OUTP}
