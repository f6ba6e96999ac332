v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_tb.sch   AC testbench of the LNA at the typical corner
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_tb.sch   AC testbench of the LNA at the typical corner} 0 -260 0 0 0.4 0.4 {}
T {typed out by gen_views.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}
C {lna.sym} 650 120 0 0 {name=xlna}
N 540 110 520 110 {lab=rfin}
C {devices/lab_pin.sym} 520 110 0 0 {name=xlna_RFIN lab=rfin}
N 540 130 520 130 {lab=gsel}
C {devices/lab_pin.sym} 520 130 0 0 {name=xlna_GSEL lab=gsel}
N 760 110 780 110 {lab=outp}
C {devices/lab_pin.sym} 780 110 0 1 {name=xlna_OUTP lab=outp}
N 760 130 780 130 {lab=outn}
C {devices/lab_pin.sym} 780 130 0 1 {name=xlna_OUTN lab=outn}
N 650 60 650 40 {lab=vdd}
C {devices/lab_pin.sym} 650 40 3 1 {name=xlna_VDD lab=vdd}
N 650 180 650 200 {lab=vss}
C {devices/lab_pin.sym} 650 200 1 1 {name=xlna_VSS lab=vss}
C {devices/vsource.sym} 100 -60 0 0 {name=vsupply value="dc 1.8"}
N 100 -90 100 -110 {lab=vpin}
C {devices/lab_pin.sym} 100 -110 3 1 {name=vsupply_p lab=vpin}
N 100 -30 100 -10 {lab=0}
C {devices/gnd.sym} 100 -10 0 0 {name=vsupply_m lab=0}
C {package_supply.sym} 350 -60 0 0 {name=xpkg}
N 260 -60 240 -60 {lab=vpin}
C {devices/lab_pin.sym} 240 -60 0 0 {name=xpkg_PIN lab=vpin}
N 440 -60 460 -60 {lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 1 {name=xpkg_DIE lab=vdd}
C {package_ground.sym} 650 400 0 0 {name=xgnd}
N 650 350 650 330 {lab=vss}
C {devices/lab_pin.sym} 650 330 3 1 {name=xgnd_DIE lab=vss}
N 650 450 650 470 {lab=0}
C {devices/gnd.sym} 650 470 0 0 {name=xgnd_BOARD lab=0}
C {devices/vsource.sym} 100 180 0 0 {name=vrf value="dc 0 ac 1"}
N 100 150 100 130 {lab=rf_in}
C {devices/lab_pin.sym} 100 130 3 1 {name=vrf_p lab=rf_in}
N 100 210 100 230 {lab=0}
C {devices/gnd.sym} 100 230 0 0 {name=vrf_m lab=0}
C {devices/res.sym} 300 110 3 0 {name=rsource value=50 m=1}
N 270 110 250 110 {lab=rf_in}
C {devices/lab_pin.sym} 250 110 0 0 {name=rsource_P lab=rf_in}
N 330 110 350 110 {lab=rfpin}
C {devices/lab_pin.sym} 350 110 0 1 {name=rsource_M lab=rfpin}
C {package_rfin.sym} 450 110 0 0 {name=xrfpad}
N 360 110 340 110 {lab=rfpin}
C {devices/lab_pin.sym} 340 110 0 0 {name=xrfpad_PIN lab=rfpin}
N 540 110 560 110 {lab=rfin}
C {devices/lab_pin.sym} 560 110 0 1 {name=xrfpad_DIE lab=rfin}
N 450 160 450 180 {lab=vss}
C {devices/lab_pin.sym} 450 180 1 1 {name=xrfpad_VSS lab=vss}
C {devices/vsource.sym} 100 380 0 0 {name=vgsel value="dc 1.8"}
N 100 350 100 330 {lab=gsel_in}
C {devices/lab_pin.sym} 100 330 3 1 {name=vgsel_p lab=gsel_in}
N 100 410 100 430 {lab=0}
C {devices/gnd.sym} 100 430 0 0 {name=vgsel_m lab=0}
C {devices/res.sym} 300 300 3 0 {name=rgsel value=50 m=1}
N 270 300 250 300 {lab=gsel_in}
C {devices/lab_pin.sym} 250 300 0 0 {name=rgsel_P lab=gsel_in}
N 330 300 350 300 {lab=gsel}
C {devices/lab_pin.sym} 350 300 0 1 {name=rgsel_M lab=gsel}
C {devices/vsource.sym} 900 60 3 0 {name=vloadp value=0}
N 870 60 850 60 {lab=outp}
C {devices/lab_pin.sym} 850 60 0 0 {name=vloadp_p lab=outp}
N 930 60 950 60 {lab=loadp}
C {devices/lab_pin.sym} 950 60 0 1 {name=vloadp_m lab=loadp}
C {devices/vsource.sym} 900 180 3 0 {name=vloadn value=0}
N 870 180 850 180 {lab=outn}
C {devices/lab_pin.sym} 850 180 0 0 {name=vloadn_p lab=outn}
N 930 180 950 180 {lab=loadn}
C {devices/lab_pin.sym} 950 180 0 1 {name=vloadn_m lab=loadn}
C {mixer_load.sym} 1150 120 0 0 {name=xload}
N 1050 110 1030 110 {lab=loadp}
C {devices/lab_pin.sym} 1030 110 0 0 {name=xload_P lab=loadp}
N 1050 130 1030 130 {lab=loadn}
C {devices/lab_pin.sym} 1030 130 0 0 {name=xload_N lab=loadn}
N 1150 180 1150 200 {lab=vss}
C {devices/lab_pin.sym} 1150 200 1 1 {name=xload_VSS lab=vss}
C {devices/launcher.sym} 20 480 0 0 {name=h1 descr="Netlist and simulate"
tclcommand="set top_is_subckt 0; xschem netlist; set top_is_subckt 1; xschem simulate"}
T {Netlist with top_is_subckt off, as the launcher does, because the xschemrc of the leaves
sets it. ngspice needs the kit's spinit settings (set ngbehavior=hsa, set ng_nomodcheck)
in .spiceinit.} 0 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/corner.sym} 0 620 0 0 {name=CORNER only_toplevel=false corner=tt}
C {devices/code_shown.sym} 200 640 0 0 {name=FIXTURES only_toplevel=false
value="tcleval(.include [file normalize [xschem get current_dirname]/../benches/package.spice]
.include [file normalize [xschem get current_dirname]/../benches/mixer_load.spice]
.options num_threads=1
)"}
C {devices/code_shown.sym} 900 640 0 0 {name=ANALYSES only_toplevel=false
value=".control
set num_threads=1
let idd_design = 6.1e-3

op
let idd_hg = -i(vsupply)
echo \\"supply current at the operating point, high gain: $&idd_hg A\\"

ac lin 301 1e9 4e9
let pload   = 0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))
let gain_db = 10*log10(pload*8*50)
let s11_db  = db(2*v(rfpin) - 1)

if op1.idd_hg < idd_design/2
  echo \\"operating point under half the design current: no figures printed\\"
else
  meas ac gain_hg_db find gain_db at=2.44e9
  meas ac s11_hg_db find s11_db at=2.44e9
end
.endc"}
