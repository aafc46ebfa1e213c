* ------------------------------------------------------------------
* cap_kit.spice    cap_array built from the kit's MIM units
* ------------------------------------------------------------------

.subckt cap_array top a b c d vss
xa0 top a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa1 top a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2 top a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa3 top a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb0 top b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb1 top b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb2 top b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb3 top b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc0 top c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 top c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 top c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd0 top d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd1 top d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd2 top d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd3 top d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cap_array
