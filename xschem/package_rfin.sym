v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* package_rfin.sym   RFIN bond wire and pad, benches only
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist package_rfin"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 4 -90 0 -70 0 {}
T {PIN} -65 -7 0 0 0.2 0.2 {}
L 4 90 0 70 0 {}
T {DIE} 65 -7 0 1 0.2 0.2 {}
L 4 0 50 0 30 {}
T {VSS} 0 13 0 0 0.2 0.2 {hcenter=true}
T {package} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -70 -48 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PIN dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=DIE dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
