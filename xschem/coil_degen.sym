v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* coil_degen.sym   symbol of the lumped degeneration coil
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
A 4 0 -22.5 7.5 270 180 {}
A 4 0 -7.5 7.5 270 180 {}
A 4 0 7.5 7.5 270 180 {}
A 4 0 22.5 7.5 270 180 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
T {@symname} 14 -5 0 0 0.2 0.2 {}
T {@name} 14 -22 0 0 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=A dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=B dir=inout}
