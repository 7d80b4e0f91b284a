v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
L 4 -40 -100 -40 -80 {}
T {vdd} -35 -76 0 0 0.2 0.2 {}
B 5 37.5 -102.5 42.5 -97.5 {name=vccd dir=inout}
L 4 40 -100 40 -80 {}
T {vccd} 45 -76 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=inout}
L 4 -120 -60 -100 -60 {}
T {en} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vogen dir=inout}
L 4 -120 -20 -100 -20 {}
T {vogen} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vs dir=inout}
L 4 -120 20 -100 20 {}
T {vs} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pbias dir=inout}
L 4 -120 60 -100 60 {}
T {pbias} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=alive dir=inout}
L 4 120 0 100 0 {}
T {alive} 95 -6 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {@symname} 10 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
