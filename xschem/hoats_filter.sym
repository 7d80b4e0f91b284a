v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in dir=inout}
L 4 -120 0 -100 0 {}
T {in} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=inout}
L 4 100 0 120 0 {}
T {out} 95 -6 0 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@symname} 10 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -60 0 0 0.2 0.2 {}
