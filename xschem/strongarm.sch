v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* strongarm.sch    StrongARM comparator unit as a primitive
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
C {sflash_unit.sym} 200 0 0 0 {name=xunit}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l4 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 100 0 1 {name=l6 sig_type=std_logic lab=vss}
