v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_decap.sch   damped supply decoupling} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_leaves.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
T {Undamped bank} 300 -160 0 0 0.3 0.3 {}
T {6 x 15.8 pF keeps the die supply under 1 ohm across the band} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC1 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MC2 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MC3 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MC4 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MC5 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MC6 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
T {200 x 5 um fingers, the 2 um length keeps the channel resistance low} 300 70 0 0 0.2 0.2 {}
T {Damped bank} 300 200 0 0 0.3 0.3 {}
T {16 x 101 ohm in front of 6 x 15.8 pF hold the package resonance near 0.43 GHz to a Q of 2.5} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 340 0 0 {name=RD1 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 310 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 320 370 0 1 {name=l26 lab=DAMP}
C {devices/lab_pin.sym} 300 340 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 340 0 0 {name=RD2 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 310 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 440 370 0 1 {name=l29 lab=DAMP}
C {devices/lab_pin.sym} 420 340 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 340 0 0 {name=RD3 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 310 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 560 370 0 1 {name=l32 lab=DAMP}
C {devices/lab_pin.sym} 540 340 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 340 0 0 {name=RD4 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 310 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 680 370 0 1 {name=l35 lab=DAMP}
C {devices/lab_pin.sym} 660 340 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 340 0 0 {name=RD5 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 310 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 800 370 0 1 {name=l38 lab=DAMP}
C {devices/lab_pin.sym} 780 340 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 340 0 0 {name=RD6 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 310 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 920 370 0 1 {name=l41 lab=DAMP}
C {devices/lab_pin.sym} 900 340 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 340 0 0 {name=RD7 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l44 lab=DAMP}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 340 0 0 {name=RD8 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 310 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l47 lab=DAMP}
C {devices/lab_pin.sym} 1140 340 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 460 0 0 {name=RD9 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 320 490 0 1 {name=l50 lab=DAMP}
C {devices/lab_pin.sym} 300 460 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 460 0 0 {name=RD10 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 430 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 440 490 0 1 {name=l53 lab=DAMP}
C {devices/lab_pin.sym} 420 460 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 460 0 0 {name=RD11 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 430 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 560 490 0 1 {name=l56 lab=DAMP}
C {devices/lab_pin.sym} 540 460 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 460 0 0 {name=RD12 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 430 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 680 490 0 1 {name=l59 lab=DAMP}
C {devices/lab_pin.sym} 660 460 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 460 0 0 {name=RD13 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 800 490 0 1 {name=l62 lab=DAMP}
C {devices/lab_pin.sym} 780 460 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 460 0 0 {name=RD14 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 430 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 920 490 0 1 {name=l65 lab=DAMP}
C {devices/lab_pin.sym} 900 460 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 460 0 0 {name=RD15 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l68 lab=DAMP}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 460 0 0 {name=RD16 L=0.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l71 lab=DAMP}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l72 lab=VSS}
T {shortest 5.73 um strip, 101 ohm each} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MR1 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 280 700 0 0 {name=l74 lab=DAMP}
C {devices/lab_pin.sym} 320 730 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 700 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MR2 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 480 700 0 0 {name=l78 lab=DAMP}
C {devices/lab_pin.sym} 520 730 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 520 700 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MR3 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 680 700 0 0 {name=l82 lab=DAMP}
C {devices/lab_pin.sym} 720 730 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 720 700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MR4 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 880 700 0 0 {name=l86 lab=DAMP}
C {devices/lab_pin.sym} 920 730 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 920 700 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MR5 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l90 lab=DAMP}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MR6 W=1000 L=2 nf=200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l94 lab=DAMP}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l96 lab=VSS}
T {same MOS cap unit as the undamped bank} 300 770 0 0 0.2 0.2 {}
