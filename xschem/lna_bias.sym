v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_bias.sym   symbol of the constant-gm bias with start-up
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
L 4 -90 -50 90 -50 {}
L 4 90 -50 90 50 {}
L 4 90 50 -90 50 {}
L 4 -90 50 -90 -50 {}
L 4 110 -20 90 -20 {}
T {VBN} 85 -27 0 1 0.2 0.2 {}
L 4 110 0 90 0 {}
T {VCAS} 85 -7 0 1 0.2 0.2 {}
L 4 110 20 90 20 {}
T {IREF} 85 13 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 0 70 0 50 {}
T {VSS} 0 33 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -68 0 0 0.2 0.2 {}
B 5 107.5 -22.5 112.5 -17.5 {name=VBN dir=inout}
B 5 107.5 -2.5 112.5 2.5 {name=VCAS dir=inout}
B 5 107.5 17.5 112.5 22.5 {name=IREF dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
