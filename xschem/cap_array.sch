v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* cap_array.sch    Common-centroid MIM capacitor array
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=b}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=c}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=d}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cdummy1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 -30 0 -50 {lab=vss}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=vss}
N 0 30 0 50 {lab=vss}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cdummy2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 -30 200 -50 {lab=vss}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l3 sig_type=std_logic lab=vss}
N 200 30 200 50 {lab=vss}
C {devices/lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cdummy3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 -30 400 -50 {lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
N 400 30 400 50 {lab=vss}
C {devices/lab_pin.sym} 400 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cdummy4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 -30 600 -50 {lab=vss}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l7 sig_type=std_logic lab=vss}
N 600 30 600 50 {lab=vss}
C {devices/lab_pin.sym} 600 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cdummy5
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 -30 800 -50 {lab=vss}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l9 sig_type=std_logic lab=vss}
N 800 30 800 50 {lab=vss}
C {devices/lab_pin.sym} 800 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cdummy6
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 -30 1000 -50 {lab=vss}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1000 30 1000 50 {lab=vss}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cdummy7
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 170 0 150 {lab=vss}
C {devices/lab_pin.sym} 0 150 0 1 {name=l13 sig_type=std_logic lab=vss}
N 0 230 0 250 {lab=vss}
C {devices/lab_pin.sym} 0 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CA1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 170 200 150 {lab=top}
C {devices/lab_pin.sym} 200 150 0 1 {name=l15 sig_type=std_logic lab=top}
N 200 230 200 250 {lab=a}
C {devices/lab_pin.sym} 200 250 0 1 {name=l16 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CB1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 170 400 150 {lab=top}
C {devices/lab_pin.sym} 400 150 0 1 {name=l17 sig_type=std_logic lab=top}
N 400 230 400 250 {lab=b}
C {devices/lab_pin.sym} 400 250 0 1 {name=l18 sig_type=std_logic lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CC1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 170 600 150 {lab=top}
C {devices/lab_pin.sym} 600 150 0 1 {name=l19 sig_type=std_logic lab=top}
N 600 230 600 250 {lab=c}
C {devices/lab_pin.sym} 600 250 0 1 {name=l20 sig_type=std_logic lab=c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CD1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 170 800 150 {lab=top}
C {devices/lab_pin.sym} 800 150 0 1 {name=l21 sig_type=std_logic lab=top}
N 800 230 800 250 {lab=d}
C {devices/lab_pin.sym} 800 250 0 1 {name=l22 sig_type=std_logic lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=Cdummy8
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 170 1000 150 {lab=vss}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1000 230 1000 250 {lab=vss}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cdummy9
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 370 0 350 {lab=vss}
C {devices/lab_pin.sym} 0 350 0 1 {name=l25 sig_type=std_logic lab=vss}
N 0 430 0 450 {lab=vss}
C {devices/lab_pin.sym} 0 450 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CC2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 370 200 350 {lab=top}
C {devices/lab_pin.sym} 200 350 0 1 {name=l27 sig_type=std_logic lab=top}
N 200 430 200 450 {lab=c}
C {devices/lab_pin.sym} 200 450 0 1 {name=l28 sig_type=std_logic lab=c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CD2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 370 400 350 {lab=top}
C {devices/lab_pin.sym} 400 350 0 1 {name=l29 sig_type=std_logic lab=top}
N 400 430 400 450 {lab=d}
C {devices/lab_pin.sym} 400 450 0 1 {name=l30 sig_type=std_logic lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CA2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 370 600 350 {lab=top}
C {devices/lab_pin.sym} 600 350 0 1 {name=l31 sig_type=std_logic lab=top}
N 600 430 600 450 {lab=a}
C {devices/lab_pin.sym} 600 450 0 1 {name=l32 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 370 800 350 {lab=top}
C {devices/lab_pin.sym} 800 350 0 1 {name=l33 sig_type=std_logic lab=top}
N 800 430 800 450 {lab=b}
C {devices/lab_pin.sym} 800 450 0 1 {name=l34 sig_type=std_logic lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Cdummy10
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 370 1000 350 {lab=vss}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1000 430 1000 450 {lab=vss}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cdummy11
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 570 0 550 {lab=vss}
C {devices/lab_pin.sym} 0 550 0 1 {name=l37 sig_type=std_logic lab=vss}
N 0 630 0 650 {lab=vss}
C {devices/lab_pin.sym} 0 650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CB3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 570 200 550 {lab=top}
C {devices/lab_pin.sym} 200 550 0 1 {name=l39 sig_type=std_logic lab=top}
N 200 630 200 650 {lab=b}
C {devices/lab_pin.sym} 200 650 0 1 {name=l40 sig_type=std_logic lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CA3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 570 400 550 {lab=top}
C {devices/lab_pin.sym} 400 550 0 1 {name=l41 sig_type=std_logic lab=top}
N 400 630 400 650 {lab=a}
C {devices/lab_pin.sym} 400 650 0 1 {name=l42 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CD3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 570 600 550 {lab=top}
C {devices/lab_pin.sym} 600 550 0 1 {name=l43 sig_type=std_logic lab=top}
N 600 630 600 650 {lab=d}
C {devices/lab_pin.sym} 600 650 0 1 {name=l44 sig_type=std_logic lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CC3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 570 800 550 {lab=top}
C {devices/lab_pin.sym} 800 550 0 1 {name=l45 sig_type=std_logic lab=top}
N 800 630 800 650 {lab=c}
C {devices/lab_pin.sym} 800 650 0 1 {name=l46 sig_type=std_logic lab=c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cdummy12
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 570 1000 550 {lab=vss}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1000 630 1000 650 {lab=vss}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cdummy13
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 770 0 750 {lab=vss}
C {devices/lab_pin.sym} 0 750 0 1 {name=l49 sig_type=std_logic lab=vss}
N 0 830 0 850 {lab=vss}
C {devices/lab_pin.sym} 0 850 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CD4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 770 200 750 {lab=top}
C {devices/lab_pin.sym} 200 750 0 1 {name=l51 sig_type=std_logic lab=top}
N 200 830 200 850 {lab=d}
C {devices/lab_pin.sym} 200 850 0 1 {name=l52 sig_type=std_logic lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CC4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 770 400 750 {lab=top}
C {devices/lab_pin.sym} 400 750 0 1 {name=l53 sig_type=std_logic lab=top}
N 400 830 400 850 {lab=c}
C {devices/lab_pin.sym} 400 850 0 1 {name=l54 sig_type=std_logic lab=c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CB4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 770 600 750 {lab=top}
C {devices/lab_pin.sym} 600 750 0 1 {name=l55 sig_type=std_logic lab=top}
N 600 830 600 850 {lab=b}
C {devices/lab_pin.sym} 600 850 0 1 {name=l56 sig_type=std_logic lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CA4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 770 800 750 {lab=top}
C {devices/lab_pin.sym} 800 750 0 1 {name=l57 sig_type=std_logic lab=top}
N 800 830 800 850 {lab=a}
C {devices/lab_pin.sym} 800 850 0 1 {name=l58 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=Cdummy14
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 770 1000 750 {lab=vss}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1000 830 1000 850 {lab=vss}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cdummy15
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 0 970 0 950 {lab=vss}
C {devices/lab_pin.sym} 0 950 0 1 {name=l61 sig_type=std_logic lab=vss}
N 0 1030 0 1050 {lab=vss}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=Cdummy16
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 200 970 200 950 {lab=vss}
C {devices/lab_pin.sym} 200 950 0 1 {name=l63 sig_type=std_logic lab=vss}
N 200 1030 200 1050 {lab=vss}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=Cdummy17
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 400 970 400 950 {lab=vss}
C {devices/lab_pin.sym} 400 950 0 1 {name=l65 sig_type=std_logic lab=vss}
N 400 1030 400 1050 {lab=vss}
C {devices/lab_pin.sym} 400 1050 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=Cdummy18
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 600 970 600 950 {lab=vss}
C {devices/lab_pin.sym} 600 950 0 1 {name=l67 sig_type=std_logic lab=vss}
N 600 1030 600 1050 {lab=vss}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=Cdummy19
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 800 970 800 950 {lab=vss}
C {devices/lab_pin.sym} 800 950 0 1 {name=l69 sig_type=std_logic lab=vss}
N 800 1030 800 1050 {lab=vss}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=Cdummy20
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
N 1000 970 1000 950 {lab=vss}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1000 1030 1000 1050 {lab=vss}
C {devices/lab_pin.sym} 1000 1050 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 x 4 common-centroid MIM array in four groups with a dummy ring on vss} -60 -220 0 0 0.4 0.4 {}
