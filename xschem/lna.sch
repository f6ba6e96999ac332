v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna.sch   2.4 GHz LNA with lumped coils and output transformer
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna.sch   2.4 GHz LNA with lumped coils and output transformer} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_views.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=RFIN}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=GSEL}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {coil_gate.sym} 250 100 0 0 {name=xlg}
N 200 100 180 100 {lab=RFIN}
C {devices/lab_pin.sym} 180 100 0 0 {name=xlg_A lab=RFIN}
N 300 100 320 100 {lab=gate_coil}
C {devices/lab_pin.sym} 320 100 0 1 {name=xlg_B lab=gate_coil}
C {devices/res.sym} 560 100 3 0 {name=rgate value=3.3 m=1}
N 530 100 510 100 {lab=gate_coil}
C {devices/lab_pin.sym} 510 100 0 0 {name=rgate_P lab=gate_coil}
N 590 100 610 100 {lab=gin}
C {devices/lab_pin.sym} 610 100 0 1 {name=rgate_M lab=gin}
C {lna_core.sym} 850 100 0 0 {name=xcore}
N 740 90 720 90 {lab=gin}
C {devices/lab_pin.sym} 720 90 0 0 {name=xcore_GIN lab=gin}
N 960 90 980 90 {lab=src}
C {devices/lab_pin.sym} 980 90 0 1 {name=xcore_SRC lab=src}
N 960 70 980 70 {lab=drn}
C {devices/lab_pin.sym} 980 70 0 1 {name=xcore_DRN lab=drn}
N 960 110 980 110 {lab=OUTP}
C {devices/lab_pin.sym} 980 110 0 1 {name=xcore_OUTP lab=OUTP}
N 960 130 980 130 {lab=OUTN}
C {devices/lab_pin.sym} 980 130 0 1 {name=xcore_OUTN lab=OUTN}
N 740 110 720 110 {lab=GSEL}
C {devices/lab_pin.sym} 720 110 0 0 {name=xcore_GSEL lab=GSEL}
N 850 20 850 0 {lab=VDD}
C {devices/lab_pin.sym} 850 0 3 1 {name=xcore_VDD lab=VDD}
N 850 180 850 200 {lab=VSS}
C {devices/lab_pin.sym} 850 200 1 1 {name=xcore_VSS lab=VSS}
C {devices/ind.sym} 1050 260 0 0 {name=lroute value=0.1n m=1}
N 1050 230 1050 210 {lab=src}
C {devices/lab_pin.sym} 1050 210 3 1 {name=lroute_p lab=src}
N 1050 290 1050 310 {lab=src_coil}
C {devices/lab_pin.sym} 1050 310 1 1 {name=lroute_m lab=src_coil}
C {coil_degen.sym} 1050 560 0 0 {name=xls}
N 1050 510 1050 490 {lab=src_coil}
C {devices/lab_pin.sym} 1050 490 3 1 {name=xls_A lab=src_coil}
N 1050 610 1050 630 {lab=VSS}
C {devices/lab_pin.sym} 1050 630 1 1 {name=xls_B lab=VSS}
C {xfmr.sym} 1300 60 0 0 {name=xtrans}
N 1240 20 1220 20 {lab=drn}
C {devices/lab_pin.sym} 1220 20 0 0 {name=xtrans_P1 lab=drn}
N 1240 100 1220 100 {lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=xtrans_P2 lab=VDD}
N 1360 20 1380 20 {lab=OUTP}
C {devices/lab_pin.sym} 1380 20 0 1 {name=xtrans_S1 lab=OUTP}
N 1360 100 1380 100 {lab=OUTN}
C {devices/lab_pin.sym} 1380 100 0 1 {name=xtrans_S2 lab=OUTN}
C {lna_decap.sym} 1300 360 0 0 {name=xdecap}
N 1300 310 1300 290 {lab=VDD}
C {devices/lab_pin.sym} 1300 290 3 1 {name=xdecap_VDD lab=VDD}
N 1300 410 1300 430 {lab=VSS}
C {devices/lab_pin.sym} 1300 430 1 1 {name=xdecap_VSS lab=VSS}
C {sky130_fd_pr/diode.sym} 100 -120 0 0 {name=xesdp model=diode_pd2nw_05v5 area=50 perim=104 spiceprefix=""}
N 100 -90 100 -70 {lab=RFIN}
C {devices/lab_pin.sym} 100 -70 1 1 {name=xesdp_d0 lab=RFIN}
N 100 -150 100 -170 {lab=VDD}
C {devices/lab_pin.sym} 100 -170 3 1 {name=xesdp_d1 lab=VDD}
C {sky130_fd_pr/diode.sym} 100 240 0 0 {name=xesdn model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=""}
N 100 270 100 290 {lab=VSS}
C {devices/lab_pin.sym} 100 290 1 1 {name=xesdn_d0 lab=VSS}
N 100 210 100 190 {lab=RFIN}
C {devices/lab_pin.sym} 100 190 3 1 {name=xesdn_d1 lab=RFIN}
T {Parasitics that the extraction leaves out} 250 300 0 0 0.3 0.3 {}
T {M1's gate resistance, 64 fingers of 5 um with one poly licon at each end
of every finger: R_sheet W_f / (12 n L) + R_licon / (2 n)
= 48 * 5 / (12 * 64 * 0.15) + 152 / (2 * 64) = 2.08 + 1.19 = 3.3 ohm.
M1's source contacts, 14 licons on each of its 33 source strips, come to
R_licon / (14 * 33) = 185 / 462 = 0.4 ohm in series with the source; they
are not in this netlist.
Magic extracts no inductance, so the source route from M1 to the coil is
an estimate, 150 um of wide metal at about 0.7 nH/mm.} 250 340 0 0 0.2 0.2 {}
