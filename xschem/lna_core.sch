v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_core.sch   drawn core of the LNA
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch   drawn core of the LNA} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_views.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=GIN}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=SRC}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=DRN}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=GSEL}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {lna_bias.sym} 350 40 0 0 {name=xbias}
N 460 20 480 20 {lab=vbn}
C {devices/lab_pin.sym} 480 20 0 1 {name=xbias_VBN lab=vbn}
N 460 40 480 40 {lab=vcas}
C {devices/lab_pin.sym} 480 40 0 1 {name=xbias_VCAS lab=vcas}
N 460 60 480 60 {lab=iref}
C {devices/lab_pin.sym} 480 60 0 1 {name=xbias_IREF lab=iref}
N 350 -30 350 -50 {lab=VDD}
C {devices/lab_pin.sym} 350 -50 3 1 {name=xbias_VDD lab=VDD}
N 350 110 350 130 {lab=VSS}
C {devices/lab_pin.sym} 350 130 1 1 {name=xbias_VSS lab=VSS}
C {lna_steer.sym} 350 330 0 0 {name=xsteer}
N 240 320 220 320 {lab=GSEL}
C {devices/lab_pin.sym} 220 320 0 0 {name=xsteer_GSEL lab=GSEL}
N 240 340 220 340 {lab=iref}
C {devices/lab_pin.sym} 220 340 0 0 {name=xsteer_IREF lab=iref}
N 460 330 480 330 {lab=vsteer}
C {devices/lab_pin.sym} 480 330 0 1 {name=xsteer_VSTEER lab=vsteer}
N 350 270 350 250 {lab=VDD}
C {devices/lab_pin.sym} 350 250 3 1 {name=xsteer_VDD lab=VDD}
N 350 390 350 410 {lab=VSS}
C {devices/lab_pin.sym} 350 410 1 1 {name=xsteer_VSS lab=VSS}
C {lna_stage.sym} 750 150 0 0 {name=xstage}
N 640 120 620 120 {lab=GIN}
C {devices/lab_pin.sym} 620 120 0 0 {name=xstage_GIN lab=GIN}
N 860 160 880 160 {lab=SRC}
C {devices/lab_pin.sym} 880 160 0 1 {name=xstage_SRC lab=SRC}
N 860 140 880 140 {lab=DRN}
C {devices/lab_pin.sym} 880 140 0 1 {name=xstage_DRN lab=DRN}
N 640 140 620 140 {lab=vbn}
C {devices/lab_pin.sym} 620 140 0 0 {name=xstage_VBN lab=vbn}
N 640 160 620 160 {lab=vcas}
C {devices/lab_pin.sym} 620 160 0 0 {name=xstage_VCAS lab=vcas}
N 640 180 620 180 {lab=vsteer}
C {devices/lab_pin.sym} 620 180 0 0 {name=xstage_VSTEER lab=vsteer}
N 750 70 750 50 {lab=VDD}
C {devices/lab_pin.sym} 750 50 3 1 {name=xstage_VDD lab=VDD}
N 750 230 750 250 {lab=VSS}
C {devices/lab_pin.sym} 750 250 1 1 {name=xstage_VSS lab=VSS}
C {lna_tune.sym} 1200 400 0 0 {name=xtune}
N 1090 390 1070 390 {lab=OUTP}
C {devices/lab_pin.sym} 1070 390 0 0 {name=xtune_OUTP lab=OUTP}
N 1090 410 1070 410 {lab=OUTN}
C {devices/lab_pin.sym} 1070 410 0 0 {name=xtune_OUTN lab=OUTN}
