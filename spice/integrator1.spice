* Integrator 1 as drawn
.subckt integrator1 vdd vss vc xp xn gp gn cmo cmi lp ln hp hn vcm nbias pbias

* core, common-mode loop and copies
xcore vdd vss vc xp xn gp gn cmi pbias cp integrator
xcm vdd vss xp xn vcm cmo nbias pbias cmfb
xloss vdd vss vc xp xn cp lp ln copy
xhalf vdd vss vc xp xn cp hp hn halfcopy

* capacitors, 16 units a side
* Each unit is 19.63 um square. With the kit's 0.15 um edge growth the 16 units hold 12.52 pF,
* and the drawn wiring adds about 0.31 pF, which brings each node within 0.2% of the 12.85 pF of one
* 80 um plate.
xcp1 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp2 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp3 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp4 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp5 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp6 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp7 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp8 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp9 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp10 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp11 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp12 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp13 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp14 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp15 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcp16 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn1 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn2 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn3 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn4 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn5 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn6 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn7 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn8 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn9 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn10 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn11 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn12 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn13 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn14 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn15 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcn16 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
.ends integrator1
