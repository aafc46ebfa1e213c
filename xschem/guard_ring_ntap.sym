v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ring_ntap.sym    Symbol of the ntap guard ring instance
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
B 5 117.5 -62.5 122.5 -57.5 {name=d dir=out}
L 4 100 -60 120 -60 {}
T {d} 95 -64 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=g dir=in}
L 4 -120 -60 -100 -60 {}
T {g} -95 -64 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=s dir=inout}
L 4 0 80 0 100 {}
T {s} -4 63 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} -4 -75 0 0 0.2 0.2 {}
T {@symname} -60 20 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
