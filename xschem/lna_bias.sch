v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias.sch   constant-gm bias with start-up, VBN, VCAS and IREF} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VBN}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VCAS}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {Beta multiplier} 160 -300 0 0 0.3 0.3 {}
T {Every PMOS mirror device is lvt at L 2 um and 43 uA per 320 um, so VDSAT stays near 0.12 V:
pfet_01v8 has a threshold near 1 V at L >= 0.35 um, which leaves no headroom for VCAS and IREF at 1.62 V.} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 W=320 L=2 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {64 x 5 um, L 2 um: 43 uA at VSG 0.53 V (tt), long for low supply sensitivity of the branch current} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP1 W=320 L=2 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=pgate}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=ngate}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {matches MP2} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MN1 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 680 250 0 0 {name=l10 lab=ngate}
C {devices/lab_pin.sym} 720 280 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 250 0 1 {name=l12 lab=VSS}
T {4 x 5 um, L 0.5 um: weak inversion narrows the corner spread of the M1 current} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=MN3 W=80 L=0.15 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 180 250 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 220 280 0 1 {name=l15 lab=kdrain}
C {devices/lab_pin.sym} 220 250 0 1 {name=l16 lab=VSS}
T {lvt cascode from VBN holds the MN2 drain near 0.25 V, so the core current moves
under 2.2 % from 1.62 to 1.98 V, wide to keep MN2 saturated at ss_cold} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN2 W=160 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l17 lab=kdrain}
C {devices/lab_pin.sym} 180 500 0 0 {name=l18 lab=ngate}
C {devices/lab_pin.sym} 220 530 0 1 {name=l19 lab=ksource}
C {devices/lab_pin.sym} 220 500 0 1 {name=l20 lab=VSS}
T {K = 8 against MN1} 160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 750 0 0 {name=R1 L=3.15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 720 0 1 {name=l21 lab=ksource}
C {devices/lab_pin.sym} 200 780 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 180 750 0 0 {name=l23 lab=VSS}
T {1.85 kohm sets 43 uA in the core, 87 uA in the replica at tt} 160 800 0 0 0.2 0.2 {}
T {Start-up} 1160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSU1 W=0.42 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=start}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 lab=VDD}
T {L 10 um pull-up, under 1 uA once running (at L 20 the ss model fails its check)} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MSU2 W=5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l28 lab=start}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l29 lab=ngate}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l31 lab=VSS}
T {a quarter of MN1, sinks about 10 uA against the 1 uA pull-up} 1160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MSTART W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l32 lab=pgate}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l33 lab=start}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l35 lab=VSS}
T {pulls pgate low while the core is off} 1160 550 0 0 0.2 0.2 {}
T {M1 replica} 1660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP3 W=640 L=2 nf=128 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l37 lab=pgate}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l39 lab=VDD}
T {two MP2 units, 90 uA} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=MR2 W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l40 lab=VBN}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l41 lab=VCAS}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l42 lab=replica_drain}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l43 lab=VSS}
T {one 5 um finger, same as MR1: its drain sits at VBN, not VDD, and its
source follows the M1 drain within 2 mV at tt} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MR1 W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l44 lab=replica_drain}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l47 lab=VSS}
T {one 5 um finger, 1/64 of M1} 1660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 750 0 0 {name=CB1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l49 lab=VSS}
T {1.8 pF holds VBN still at RF} 1660 800 0 0 0.2 0.2 {}
T {Cascode bias} 2160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MP4 W=320 L=2 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l52 lab=VCAS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l53 lab=VDD}
T {one MP2 unit, 43 uA} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l55 lab=VCAS}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l56 lab=cascode_foot}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l57 lab=VSS}
T {VGS tracks the load cascodes, L 0.5 um for 2.4 mV of threshold mismatch} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 500 0 0 {name=RC1 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 1 {name=l58 lab=cascode_foot}
C {devices/lab_pin.sym} 2200 530 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l60 lab=VSS}
T {7.6 kohm puts VCAS at 1.22 V (tt): every mirror and M1 keep 100 mV over VDSAT
at the corners and crossings, and its I R tracks the VDSAT of M1 over temperature} 2160 550 0 0 0.2 0.2 {}
T {Steering reference} 2660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MP5 W=640 L=2 nf=128 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l63 lab=IREF}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l64 lab=VDD}
T {two MP4 units, 87 uA at tt, for the two replica legs of lna_steer} 2660 50 0 0 0.2 0.2 {}
T {VCAS bypass} 2660 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 500 0 0 {name=CV1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 1 {name=l65 lab=VCAS}
C {devices/lab_pin.sym} 2700 530 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 500 0 0 {name=CV2 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 470 0 1 {name=l67 lab=VCAS}
C {devices/lab_pin.sym} 2900 530 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 500 0 0 {name=CV3 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 470 0 1 {name=l69 lab=VCAS}
C {devices/lab_pin.sym} 3100 530 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 500 0 0 {name=CV4 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 470 0 1 {name=l71 lab=VCAS}
C {devices/lab_pin.sym} 3300 530 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 500 0 0 {name=CV5 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 470 0 1 {name=l73 lab=VCAS}
C {devices/lab_pin.sym} 3500 530 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 500 0 0 {name=CV6 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 470 0 1 {name=l75 lab=VCAS}
C {devices/lab_pin.sym} 3700 530 0 1 {name=l76 lab=VSS}
T {6 x 1.8 pF = 10.9 pF, 6 ohm at 2.44 GHz under the load cascode gates} 2660 580 0 0 0.2 0.2 {}
