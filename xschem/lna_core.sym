v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_core.sym   symbol of the drawn LNA core
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 90 -60 90 60 {}
L 4 90 60 -90 60 {}
L 4 -90 60 -90 -60 {}
L 4 -110 -10 -90 -10 {}
T {GIN} -85 -17 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {GSEL} -85 3 0 0 0.2 0.2 {}
L 4 110 -30 90 -30 {}
T {DRN} 85 -37 0 1 0.2 0.2 {}
L 4 110 -10 90 -10 {}
T {SRC} 85 -17 0 1 0.2 0.2 {}
L 4 110 10 90 10 {}
T {OUTP} 85 3 0 1 0.2 0.2 {}
L 4 110 30 90 30 {}
T {OUTN} 85 23 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 60 {}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -78 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=GIN dir=in}
B 5 107.5 -12.5 112.5 -7.5 {name=SRC dir=inout}
B 5 107.5 -32.5 112.5 -27.5 {name=DRN dir=inout}
B 5 107.5 7.5 112.5 12.5 {name=OUTP dir=inout}
B 5 107.5 27.5 112.5 32.5 {name=OUTN dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=GSEL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
