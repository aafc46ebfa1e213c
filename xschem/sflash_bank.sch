v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sflash_bank.sch    Bank of 31 comparator units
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
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=hit[30:0]}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 90 20 70 {lab=clkn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=clkn}
N 20 150 20 170 {lab=vss}
C {devices/lab_pin.sym} 20 170 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 120 140 120 {lab=vss}
C {devices/lab_pin.sym} 140 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -110 20 -130 {lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 -50 20 -30 {lab=clkn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=clkn}
N 20 -80 140 -80 {lab=vdd}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l8 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=M2
W=2
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 340 90 340 70 {lab=clkb}
C {devices/lab_pin.sym} 340 70 0 1 {name=l9 sig_type=std_logic lab=clkb}
N 340 150 340 170 {lab=vss}
C {devices/lab_pin.sym} 340 170 0 1 {name=l10 sig_type=std_logic lab=vss}
N 340 120 460 120 {lab=vss}
C {devices/lab_pin.sym} 460 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 120 0 0 {name=l12 sig_type=std_logic lab=clkn}
C {sky130_fd_pr/pfet_01v8.sym} 320 -80 0 0 {name=M3
W=4
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 -110 340 -130 {lab=vdd}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 340 -50 340 -30 {lab=clkb}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l14 sig_type=std_logic lab=clkb}
N 340 -80 460 -80 {lab=vdd}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l16 sig_type=std_logic lab=clkn}
T {Clock buffer} -60 -220 0 0 0.4 0.4 {}
C {sflash_unit.sym} 700 0 0 0 {name=xunit[30:0]}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l20 sig_type=std_logic lab=hit[30:0]}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sflash_unit.sym} 1200 0 0 0 {name=xdummy_left}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l24 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l26 sig_type=std_logic lab=hit_dummy_left}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sflash_unit.sym} 1700 0 0 0 {name=xdummy_right}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1580 -20 0 0 {name=l31 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l32 sig_type=std_logic lab=hit_dummy_right}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Units and end dummies} 580 -220 0 0 0.4 0.4 {}
