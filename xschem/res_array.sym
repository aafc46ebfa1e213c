v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* res_array.sym    Symbol of the series resistor string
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
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=t0 dir=inout}
L 4 -120 -80 -100 -80 {}
T {t0} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=t1 dir=inout}
L 4 -120 -60 -100 -60 {}
T {t1} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=t2 dir=inout}
L 4 -120 -40 -100 -40 {}
T {t2} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=t3 dir=inout}
L 4 -120 -20 -100 -20 {}
T {t3} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t4 dir=inout}
L 4 -120 0 -100 0 {}
T {t4} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t5 dir=inout}
L 4 -120 20 -100 20 {}
T {t5} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t6 dir=inout}
L 4 -120 40 -100 40 {}
T {t6} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t7 dir=inout}
L 4 -120 60 -100 60 {}
T {t7} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t8 dir=inout}
L 4 -120 80 -100 80 {}
T {t8} -95 76 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} -4 103 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -145 0 0 0.2 0.2 {}
