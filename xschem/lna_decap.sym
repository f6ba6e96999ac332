v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_decap.sym   symbol of the damped supply decoupling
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
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 4 0 -50 0 -30 {}
T {VDD} 0 -26 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 30 {}
T {VSS} 0 13 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -70 -48 0 0 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
