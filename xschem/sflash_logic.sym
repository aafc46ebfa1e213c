v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sflash_logic.sym    Symbol of the routed ones count and compare
* ------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist sflash_logic"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=clk dir=in}
L 4 -120 -60 -100 -60 {}
T {clk} -95 -64 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=out}
L 4 100 -40 120 -40 {}
T {out} 95 -44 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} -4 63 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -4 -75 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=count[4:0] dir=out}
L 4 100 -60 120 -60 {}
T {count[4:0]} 95 -64 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=hit[30:0] dir=in}
L 4 -120 -40 -100 -40 {}
T {hit[30:0]} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=nth[4:0] dir=in}
L 4 -120 -20 -100 -20 {}
T {nth[4:0]} -95 -24 0 0 0.2 0.2 {}
T {@symname} -60 20 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
