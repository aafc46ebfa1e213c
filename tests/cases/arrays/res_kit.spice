* ------------------------------------------------------------------
* res_kit.spice    res_array built from the kit's high_po units
* ------------------------------------------------------------------

.subckt res_array t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
xunit1 t0 t1 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit2 t1 t2 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit3 t2 t3 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit4 t3 t4 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit5 t4 t5 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit6 t5 t6 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit7 t6 t7 vss sky130_fd_pr__res_high_po_1p41 l=5
xunit8 t7 t8 vss sky130_fd_pr__res_high_po_1p41 l=5
xdummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5
xdummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5
.ends res_array
