v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* res_array.sch    Series high-poly resistor string
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} -500 -520 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} -500 -480 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} -500 -440 0 0 {name=p5 lab=t4}
C {devices/iopin.sym} -500 -400 0 0 {name=p6 lab=t5}
C {devices/iopin.sym} -500 -360 0 0 {name=p7 lab=t6}
C {devices/iopin.sym} -500 -320 0 0 {name=p8 lab=t7}
C {devices/iopin.sym} -500 -280 0 0 {name=p9 lab=t8}
C {devices/iopin.sym} -500 -240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 0 0 0 {name=Rdummy1
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N -200 -30 -200 -50 {lab=vss}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l1 sig_type=std_logic lab=vss}
N -200 30 -200 50 {lab=vss}
C {devices/lab_pin.sym} -200 50 0 1 {name=l2 sig_type=std_logic lab=vss}
N -220 0 -260 0 {lab=vss}
C {devices/lab_pin.sym} -260 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 0 -30 0 -50 {lab=t1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l4 sig_type=std_logic lab=t1}
N 0 30 0 50 {lab=t0}
C {devices/lab_pin.sym} 0 50 0 1 {name=l5 sig_type=std_logic lab=t0}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R2
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 200 -30 200 -50 {lab=t2}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l7 sig_type=std_logic lab=t2}
N 200 30 200 50 {lab=t1}
C {devices/lab_pin.sym} 200 50 0 1 {name=l8 sig_type=std_logic lab=t1}
N 180 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R3
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 400 -30 400 -50 {lab=t3}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l10 sig_type=std_logic lab=t3}
N 400 30 400 50 {lab=t2}
C {devices/lab_pin.sym} 400 50 0 1 {name=l11 sig_type=std_logic lab=t2}
N 380 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R4
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 600 -30 600 -50 {lab=t4}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l13 sig_type=std_logic lab=t4}
N 600 30 600 50 {lab=t3}
C {devices/lab_pin.sym} 600 50 0 1 {name=l14 sig_type=std_logic lab=t3}
N 580 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R5
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 800 -30 800 -50 {lab=t5}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l16 sig_type=std_logic lab=t5}
N 800 30 800 50 {lab=t4}
C {devices/lab_pin.sym} 800 50 0 1 {name=l17 sig_type=std_logic lab=t4}
N 780 0 740 0 {lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=R6
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 1000 -30 1000 -50 {lab=t6}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l19 sig_type=std_logic lab=t6}
N 1000 30 1000 50 {lab=t5}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l20 sig_type=std_logic lab=t5}
N 980 0 940 0 {lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R7
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 1200 -30 1200 -50 {lab=t7}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l22 sig_type=std_logic lab=t7}
N 1200 30 1200 50 {lab=t6}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l23 sig_type=std_logic lab=t6}
N 1180 0 1140 0 {lab=vss}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=R8
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 1400 -30 1400 -50 {lab=t8}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l25 sig_type=std_logic lab=t8}
N 1400 30 1400 50 {lab=t7}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l26 sig_type=std_logic lab=t7}
N 1380 0 1340 0 {lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 0 0 0 {name=Rdummy2
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
N 1600 -30 1600 -50 {lab=vss}
C {devices/lab_pin.sym} 1600 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1600 30 1600 50 {lab=vss}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1580 0 1540 0 {lab=vss}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Eight poly units in series with a dummy at each end} -60 -220 0 0 0.4 0.4 {}
