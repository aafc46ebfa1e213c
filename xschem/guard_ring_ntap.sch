v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ring_ntap.sch    Pfet inside an ntap guard ring
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=s}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=s}
N 20 30 20 50 {lab=d}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=d}
N 20 0 140 0 {lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=g}
