v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* pair_interdigitated.sym    Symbol of the interdigitated pair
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
B 5 117.5 -62.5 122.5 -57.5 {name=da dir=out}
L 4 100 -60 120 -60 {}
T {da} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=db dir=out}
L 4 100 -40 120 -40 {}
T {db} 95 -44 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ga dir=in}
L 4 -120 -60 -100 -60 {}
T {ga} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=gb dir=in}
L 4 -120 -40 -100 -40 {}
T {gb} -95 -44 0 0 0.2 0.2 {}
B 5 -42.5 97.5 -37.5 102.5 {name=s dir=inout}
L 4 -40 80 -40 100 {}
T {s} -44 63 0 0 0.2 0.2 {}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
L 4 40 80 40 100 {}
T {vss} 36 63 0 0 0.2 0.2 {}
T {@symname} -60 20 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
