v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_steer.sym   symbol of the GSEL buffer and replica leg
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
L 4 -90 -40 90 -40 {}
L 4 90 -40 90 40 {}
L 4 90 40 -90 40 {}
L 4 -90 40 -90 -40 {}
L 4 -110 -10 -90 -10 {}
T {GSEL} -85 -17 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {IREF} -85 3 0 0 0.2 0.2 {}
L 4 110 0 90 0 {}
T {VSTEER} 85 -7 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 40 {}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -58 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=GSEL dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=IREF dir=inout}
B 5 107.5 -2.5 112.5 2.5 {name=VSTEER dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
