v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xfmr.sch   lumped model of the output transformer} 0 -260 0 0 0.4 0.4 {}
T {Values from 'python -m balun design': k 0.75, Q 10 in both windings at 2.44 GHz,
L2 sized so that the optimum parallel load is the 200 ohm mixer. Dots at P1 and S1.} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=P1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=P2}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=S1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=S2}
C {devices/ind.sym} 300 0 0 0 {name=L1 m=1 value=4n}
T {primary, tuned by the drain side} 340 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=P1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=PRIMARY}
C {devices/res.sym} 300 120 0 0 {name=R1 m=1 value=6.132}
T {Q1 10 at 2.44 GHz} 340 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 90 0 0 {name=l3 lab=PRIMARY}
C {devices/lab_pin.sym} 300 150 0 0 {name=l4 lab=P2}
C {devices/ind.sym} 600 0 0 0 {name=L2 m=1 value=6.277n}
T {R_Lopt 200 ohm for the mixer} 640 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=S1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=SECONDARY}
C {devices/res.sym} 600 120 0 0 {name=R2 m=1 value=9.623}
T {Q2 10 at 2.44 GHz} 640 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 90 0 0 {name=l7 lab=SECONDARY}
C {devices/lab_pin.sym} 600 150 0 0 {name=l8 lab=S2}
C {devices/k.sym} 450 260 0 0 {name=K1 K=0.75 L1=L1 L2=L2}
T {k 0.75, G_Tmax 0.7665} 490 240 0 0 0.2 0.2 {}
