v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* mirror.sch    Nfet current mirror test instance
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR
W=2
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=ref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=ref}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MO
W=8
L=1
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 340 -30 340 -50 {lab=out}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l5 sig_type=std_logic lab=out}
N 340 30 340 50 {lab=vss}
C {devices/lab_pin.sym} 340 50 0 1 {name=l6 sig_type=std_logic lab=vss}
N 340 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 460 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=ref}
T {Mirror 1:4} -60 -220 0 0 0.4 0.4 {}
