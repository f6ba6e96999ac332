v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_stage.sch   input device, steered cascode, drain tuning} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_leaves.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=GIN}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=SRC}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=DRN}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSTEER}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
T {Input device and gate bias} 300 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CB1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=GIN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l2 lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CB2 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l3 lab=GIN}
C {devices/lab_pin.sym} 440 30 0 1 {name=l4 lab=GATE}
T {DC block, 2 x 1.8 pF, its 18 ohm is tuned out by the gate coil} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 160 0 0 {name=RB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 130 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 360 190 0 1 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 340 160 0 0 {name=l7 lab=VSS}
T {21 kohm, adds under 0.1 dB to the noise figure} 430 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=M1 W=320 L=0.15 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 1 {name=l8 lab=CASC}
C {devices/lab_pin.sym} 340 320 0 0 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 380 350 0 1 {name=l10 lab=SRC}
C {devices/lab_pin.sym} 380 320 0 1 {name=l11 lab=VSS}
T {64 x 5 um fingers, 5.5 mA at VGS 0.83 V, gm 66 mS} 450 310 0 0 0.2 0.2 {}
T {Cascode fingers} 1100 -200 0 0 0.3 0.3 {}
T {unit of 6 x 5 um keeps CASC near 0.47 V with VCAS at 1.37 V} 1100 -150 0 0 0.2 0.2 {}
T {6 load and 16 dump fingers give a 10.2 dB step at 2.44 GHz, the two extra dump fingers make up for the higher current density of the load fingers in high gain} 1100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=ML1 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l12 lab=DRN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 lab=VCAS}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l14 lab=CASC}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=ML2 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l16 lab=DRN}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l17 lab=VCAS}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l18 lab=CASC}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=ML3 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l20 lab=DRN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=CASC}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=ML4 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l24 lab=DRN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l25 lab=VCAS}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l26 lab=CASC}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=ML5 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l28 lab=DRN}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l29 lab=VCAS}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l30 lab=CASC}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=ML6 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l32 lab=DRN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l33 lab=VCAS}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l34 lab=CASC}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MD1 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l37 lab=VSTEER}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l38 lab=CASC}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MD2 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l41 lab=VSTEER}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l42 lab=CASC}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MD3 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l45 lab=VSTEER}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l46 lab=CASC}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MD4 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l49 lab=VSTEER}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l50 lab=CASC}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MD5 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l53 lab=VSTEER}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l54 lab=CASC}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MD6 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l57 lab=VSTEER}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l58 lab=CASC}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MD7 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l61 lab=VSTEER}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l62 lab=CASC}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MD8 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l65 lab=VSTEER}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l66 lab=CASC}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MD9 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l69 lab=VSTEER}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l70 lab=CASC}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MD10 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l73 lab=VSTEER}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l74 lab=CASC}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MD11 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l77 lab=VSTEER}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l78 lab=CASC}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=MD12 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l81 lab=VSTEER}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l82 lab=CASC}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=MD13 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l85 lab=VSTEER}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l86 lab=CASC}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MD14 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l89 lab=VSTEER}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l90 lab=CASC}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MD15 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l93 lab=VSTEER}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l94 lab=CASC}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MD16 W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l97 lab=VSTEER}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l98 lab=CASC}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l99 lab=VSS}
T {Drain tuning} 300 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 640 0 0 {name=CD W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 1 {name=l100 lab=DRN}
C {devices/lab_pin.sym} 360 670 0 1 {name=l101 lab=VDD}
T {186 fF, with the drain wiring it puts the high-gain peak at 2.45 GHz} 430 630 0 0 0.2 0.2 {}
