* Common-mode feedback amplifier
.subckt cmfb vdd vss xp xn vcm cmc nbias pbias

* sense followers on the integrating nodes
xm1 vdd xp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 vdd xn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resistive sense, 100 kOhm each
xr1 sp sm vss sky130_fd_pr__res_high_po w=0.35 l=106.7
xr2 sn sm vss sky130_fd_pr__res_high_po w=0.35 l=106.7

* replica follower shifts vcm like the sense
xm5 vdd vcm sr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6 sr nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error pair, PMOS because the shifted levels sit near 0.3 V
xm7 d1 sm st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 cmc sr st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 st pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads, cmc is the master of the input sinks
xm10 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmfb
