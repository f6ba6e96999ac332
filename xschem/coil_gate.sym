v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* coil_gate.sym   symbol of the lumped gate coil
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
A 4 -22.5 0 7.5 0 180 {}
A 4 -7.5 0 7.5 0 180 {}
A 4 7.5 0 7.5 0 180 {}
A 4 22.5 0 7.5 0 180 {}
L 4 -50 0 -30 0 {}
L 4 30 0 50 0 {}
T {@symname} 0 12 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
B 5 -52.5 -2.5 -47.5 2.5 {name=A dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=B dir=inout}
