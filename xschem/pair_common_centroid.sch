v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* pair_common_centroid.sch    Common-centroid nfet pair test instance
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=da}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=db}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA
W=4
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=da}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=da}
N 20 30 20 50 {lab=s}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=s}
N 20 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=ga}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MB
W=4
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 340 -30 340 -50 {lab=db}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l5 sig_type=std_logic lab=db}
N 340 30 340 50 {lab=s}
C {devices/lab_pin.sym} 340 50 0 1 {name=l6 sig_type=std_logic lab=s}
N 340 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 460 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=gb}
T {Pair ABBA} -60 -220 0 0 0.4 0.4 {}
