v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sfcomp.sch    Digitally-controlled comparator, bank and logic
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -500 -360 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=nth[4:0]}
C {devices/opin.sym} -500 -240 0 0 {name=p5 lab=count[4:0]}
C {devices/opin.sym} -500 -200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -500 -160 0 0 {name=p7 lab=vdd_bank}
C {devices/iopin.sym} -500 -120 0 0 {name=p8 lab=vdd_logic}
C {devices/iopin.sym} -500 -80 0 0 {name=p9 lab=vss}
C {sflash_bank.sym} 0 0 0 0 {name=xbank}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l4 sig_type=std_logic lab=hit[30:0]}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l5 sig_type=std_logic lab=vdd_bank}
C {devices/lab_pin.sym} 0 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sflash_logic.sym} 500 0 0 0 {name=xlogic}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l8 sig_type=std_logic lab=hit[30:0]}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l9 sig_type=std_logic lab=nth[4:0]}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l10 sig_type=std_logic lab=count[4:0]}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l12 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 500 100 0 1 {name=l13 sig_type=std_logic lab=vss}
T {sfcomp: the bank's hits drop straight into the logic strip above it} -100 -240 0 0 0.3 0.3 {}
