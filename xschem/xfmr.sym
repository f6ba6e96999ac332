v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* xfmr.sym   symbol of the lumped output transformer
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
A 4 -20 -22.5 7.5 270 180 {}
A 4 20 -22.5 7.5 90 180 {}
A 4 -20 -7.5 7.5 270 180 {}
A 4 20 -7.5 7.5 90 180 {}
A 4 -20 7.5 7.5 270 180 {}
A 4 20 7.5 7.5 90 180 {}
A 4 -20 22.5 7.5 270 180 {}
A 4 20 22.5 7.5 90 180 {}
L 4 -60 -40 -20 -40 {}
L 4 -20 -40 -20 -30 {}
L 4 -20 30 -20 40 {}
L 4 -20 40 -60 40 {}
T {P1} -56 -56 0 0 0.2 0.2 {}
T {P2} -56 42 0 0 0.2 0.2 {}
L 4 60 -40 20 -40 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
L 4 20 40 60 40 {}
T {S1} 56 -56 0 1 0.2 0.2 {}
T {S2} 56 42 0 1 0.2 0.2 {}
A 4 -30 -32 2.5 0 360 {fill=true}
A 4 30 -32 2.5 0 360 {fill=true}
T {@symname} 0 56 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -42.5 -57.5 -37.5 {name=P1 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=P2 dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=S1 dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=S2 dir=inout}
