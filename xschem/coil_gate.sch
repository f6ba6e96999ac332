v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coil_gate.sch   gate coil, lumped} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_leaves.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {devices/ind.sym} 300 0 0 0 {name=L1 value=7.9n m=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 300 30 0 1 {name=l2 lab=WINDING}
T {7.9 nH with the RFIN bond and pad, L_s and the wiring tunes the input} 370 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 300 120 0 0 {name=R1 value=8.074 m=1}
C {devices/lab_pin.sym} 300 90 0 1 {name=l3 lab=WINDING}
C {devices/lab_pin.sym} 300 150 0 1 {name=l4 lab=B}
T {8.074 ohm, Q of 15 at 2.44 GHz} 370 110 0 0 0.2 0.2 {}
