v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sflash_unit.sch    StrongARM comparator unit with SR latch
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=vin}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=vref}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=hit}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0
W=1
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 370 20 350 {lab=tail}
C {devices/lab_pin.sym} 20 350 0 1 {name=l1 sig_type=std_logic lab=tail}
N 20 430 20 450 {lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 400 140 400 {lab=vss}
C {devices/lab_pin.sym} 140 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M1
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 210 20 190 {lab=dn1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=dn1}
N 20 270 20 290 {lab=tail}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=tail}
N 20 240 140 240 {lab=vss}
C {devices/lab_pin.sym} 140 240 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l8 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M2
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 340 210 340 190 {lab=dn2}
C {devices/lab_pin.sym} 340 190 0 1 {name=l9 sig_type=std_logic lab=dn2}
N 340 270 340 290 {lab=tail}
C {devices/lab_pin.sym} 340 290 0 1 {name=l10 sig_type=std_logic lab=tail}
N 340 240 460 240 {lab=vss}
C {devices/lab_pin.sym} 460 240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 240 0 0 {name=l12 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -110 20 -130 {lab=outn}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=outn}
N 20 -50 20 -30 {lab=dn1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=dn1}
N 20 -80 140 -80 {lab=vss}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l16 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 320 -80 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 340 -110 340 -130 {lab=outp}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l17 sig_type=std_logic lab=outp}
N 340 -50 340 -30 {lab=dn2}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l18 sig_type=std_logic lab=dn2}
N 340 -80 460 -80 {lab=vss}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l20 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M5
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -270 20 -290 {lab=vdd}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 -210 20 -190 {lab=outn}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l22 sig_type=std_logic lab=outn}
N 20 -240 140 -240 {lab=vdd}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l24 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=M6
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 -270 340 -290 {lab=vdd}
C {devices/lab_pin.sym} 340 -290 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 340 -210 340 -190 {lab=outp}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l26 sig_type=std_logic lab=outp}
N 340 -240 460 -240 {lab=vdd}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l28 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=outn}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l30 sig_type=std_logic lab=outn}
N 20 -400 140 -400 {lab=vdd}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l32 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 -430 340 -450 {lab=vdd}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 340 -370 340 -350 {lab=outp}
C {devices/lab_pin.sym} 340 -350 0 1 {name=l34 sig_type=std_logic lab=outp}
N 340 -400 460 -400 {lab=vdd}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l36 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 50 20 30 {lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 20 110 20 130 {lab=dn1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l38 sig_type=std_logic lab=dn1}
N 20 80 140 80 {lab=vdd}
C {devices/lab_pin.sym} 140 80 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=l40 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 320 80 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 50 340 30 {lab=vdd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 340 110 340 130 {lab=dn2}
C {devices/lab_pin.sym} 340 130 0 1 {name=l42 sig_type=std_logic lab=dn2}
N 340 80 460 80 {lab=vdd}
C {devices/lab_pin.sym} 460 80 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 80 0 0 {name=l44 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 640 -240 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -270 660 -290 {lab=set}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l45 sig_type=std_logic lab=set}
N 660 -210 660 -190 {lab=vss}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l46 sig_type=std_logic lab=vss}
N 660 -240 780 -240 {lab=vss}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l48 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 660 -430 660 -450 {lab=vdd}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 660 -370 660 -350 {lab=set}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l50 sig_type=std_logic lab=set}
N 660 -400 780 -400 {lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l52 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 50 660 30 {lab=rst}
C {devices/lab_pin.sym} 660 30 0 1 {name=l53 sig_type=std_logic lab=rst}
N 660 110 660 130 {lab=vss}
C {devices/lab_pin.sym} 660 130 0 1 {name=l54 sig_type=std_logic lab=vss}
N 660 80 780 80 {lab=vss}
C {devices/lab_pin.sym} 780 80 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 80 0 0 {name=l56 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 640 -80 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 660 -110 660 -130 {lab=vdd}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 660 -50 660 -30 {lab=rst}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l58 sig_type=std_logic lab=rst}
N 660 -80 780 -80 {lab=vdd}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l60 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 -110 980 -130 {lab=q}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l61 sig_type=std_logic lab=q}
N 980 -50 980 -30 {lab=vss}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l62 sig_type=std_logic lab=vss}
N 980 -80 1100 -80 {lab=vss}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l64 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 50 980 30 {lab=q}
C {devices/lab_pin.sym} 980 30 0 1 {name=l65 sig_type=std_logic lab=q}
N 980 110 980 130 {lab=vss}
C {devices/lab_pin.sym} 980 130 0 1 {name=l66 sig_type=std_logic lab=vss}
N 980 80 1100 80 {lab=vss}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 80 0 0 {name=l68 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 0 {name=M17
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -430 980 -450 {lab=vdd}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 980 -370 980 -350 {lab=x1}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l70 sig_type=std_logic lab=x1}
N 980 -400 1100 -400 {lab=vdd}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l72 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M18
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -270 980 -290 {lab=x1}
C {devices/lab_pin.sym} 980 -290 0 1 {name=l73 sig_type=std_logic lab=x1}
N 980 -210 980 -190 {lab=q}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l74 sig_type=std_logic lab=q}
N 980 -240 1100 -240 {lab=vdd}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l76 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1300 -110 1300 -130 {lab=qb}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l77 sig_type=std_logic lab=qb}
N 1300 -50 1300 -30 {lab=vss}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l78 sig_type=std_logic lab=vss}
N 1300 -80 1420 -80 {lab=vss}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l80 sig_type=std_logic lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 1280 80 0 0 {name=M20
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1300 50 1300 30 {lab=qb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l81 sig_type=std_logic lab=qb}
N 1300 110 1300 130 {lab=vss}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l82 sig_type=std_logic lab=vss}
N 1300 80 1420 80 {lab=vss}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l84 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=M21
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -430 1300 -450 {lab=vdd}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 1300 -370 1300 -350 {lab=x2}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l86 sig_type=std_logic lab=x2}
N 1300 -400 1420 -400 {lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l88 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=M22
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -270 1300 -290 {lab=x2}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l89 sig_type=std_logic lab=x2}
N 1300 -210 1300 -190 {lab=qb}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l90 sig_type=std_logic lab=qb}
N 1300 -240 1420 -240 {lab=vdd}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l92 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=M23
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 -270 1620 -290 {lab=hit}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l93 sig_type=std_logic lab=hit}
N 1620 -210 1620 -190 {lab=vss}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l94 sig_type=std_logic lab=vss}
N 1620 -240 1740 -240 {lab=vss}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l96 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M24
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 -430 1620 -450 {lab=vdd}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 1620 -370 1620 -350 {lab=hit}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l98 sig_type=std_logic lab=hit}
N 1620 -400 1740 -400 {lab=vdd}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l100 sig_type=std_logic lab=qb}
T {StrongARM latch} -60 -540 0 0 0.4 0.4 {}
T {Buffer inverters} 580 -540 0 0 0.4 0.4 {}
T {SR latch} 900 -540 0 0 0.4 0.4 {}
T {Output inverter} 1540 -540 0 0 0.4 0.4 {}
