v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* cap_array.sym    Symbol of the common-centroid MIM array
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=top dir=inout}
L 4 -120 -60 -100 -60 {}
T {top} -95 -64 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=a dir=inout}
L 4 100 -60 120 -60 {}
T {a} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=b dir=inout}
L 4 100 -40 120 -40 {}
T {b} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=c dir=inout}
L 4 100 -20 120 -20 {}
T {c} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=d dir=inout}
L 4 100 0 120 0 {}
T {d} 95 -4 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} -4 63 0 0 0.2 0.2 {}
T {@symname} -60 20 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
