* Common-mode feedback amplifier
.subckt cmfb vdd vss xp xn vcm cmc nbias pbias

* sense followers on the integrating nodes, 5 uA
* 0.5 uA/um at L = 4 um is gm/ID 13.5 and VGS 0.55 V (tt table) with a 40 um2 gate
xm1 vdd xp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 vdd xn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resistive sense, 100 kOhm each
* The followers drive the resistors, so the integrating nodes see only gates.
xr1 sp sm vss sky130_fd_pr__res_high_po w=0.35 l=106.7
xr2 sn sm vss sky130_fd_pr__res_high_po w=0.35 l=106.7

* replica follower shifts vcm like the sense
xm5 vdd vcm sr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6 sr nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* error pair, 5 uA each, gm/ID 11 and VSG 0.58 V
* PMOS, because the shifted levels sit near 0.35 V.
xm7 d1 sm st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 cmc sr st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 st pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode loads, cmc is the master of the input sinks, gm/ID 7 like them
xm10 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
xm11 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends cmfb
