v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mixer_load.sym   mixer input fixture, benches only
* typed out by gen_views.py, edit the script and run it again
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist mixer_load"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
T {P} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {N} -75 3 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -58 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=N dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
