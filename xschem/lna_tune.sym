v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lna_tune.sym   symbol of the secondary tuning capacitor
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
T {OUTP} -85 -17 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {OUTN} -85 3 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -58 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=OUTP dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=OUTN dir=inout}
