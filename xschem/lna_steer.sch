v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_steer.sch   dump-finger gate drive from GSEL} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=GSEL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=IREF}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VSTEER}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {GSEL buffer} 160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GSEL}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=gsel_bar}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {small input load for the 50 ohm GSEL source} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l5 lab=gsel_bar}
C {devices/lab_pin.sym} 180 250 0 0 {name=l6 lab=GSEL}
C {devices/lab_pin.sym} 220 280 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 250 0 1 {name=l8 lab=VSS}
T {half of MI1P for a mid-rail threshold} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=gsel_bar}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=high_gain}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
T {drives the 40 fF of switch gates in under 1 ns} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l13 lab=high_gain}
C {devices/lab_pin.sym} 680 250 0 0 {name=l14 lab=gsel_bar}
C {devices/lab_pin.sym} 720 280 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 250 0 1 {name=l16 lab=VSS}
T {half of MI2P} 660 300 0 0 0.2 0.2 {}
T {Replica leg} 1160 -300 0 0 0.3 0.3 {}
T {Two copies of the VCAS branch (MC1 and RC1 in lna_bias) at the same current each,
so IREF settles at VCAS over every corner without touching it.} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=leg_foot1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {same as MC1} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 250 0 0 {name=RS1 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l21 lab=leg_foot1}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l23 lab=VSS}
T {same as RC1} 1160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l24 lab=IREF}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l26 lab=leg_foot2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l27 lab=VSS}
T {same as MC1} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 250 0 0 {name=RS2 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l28 lab=leg_foot2}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l30 lab=VSS}
T {same as RC1} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CR1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l39 lab=VSS}
T {1.8 pF, about the VSTEER load: more only lengthens the recovery after a low-gain edge} 1160 580 0 0 0.2 0.2 {}
T {Switch} 2460 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MSWP W=10 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l40 lab=IREF}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l41 lab=high_gain}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l42 lab=VSTEER}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l43 lab=VDD}
T {lvt, 2 x 5 um: passes 1.3 V with the full IREF at ss_cold, where pfet_01v8 saturates near 50 uA} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=MSWN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l44 lab=VSTEER}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l45 lab=high_gain}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l47 lab=VSS}
T {discharges VSTEER in about 20 ns} 2460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=CS1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l48 lab=VSTEER}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l49 lab=VSS}
T {1.8 pF, 36 ohm at 2.44 GHz under the dump cascode gates} 2460 580 0 0 0.2 0.2 {}
