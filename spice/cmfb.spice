* Common-mode feedback amplifier
.subckt cmfb vdd vss xp xn vcm cmc nbias pbias

* sense followers on the integrating nodes, 4.4 uA
* 0.11 uA/um at L = 1 um, weak inversion below the gm/ID 15 row (tt table), with a 40 um2 gate.
* The small shift (VGS 0.49 V at tt) leaves the error pair its drain room at ff_hot.
xm1 vdd xp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 vdd xn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resistive sense, 100 kOhm each in two pieces
* The followers drive the resistors, so the integrating nodes see only gates.
xr1a sp r1m vss sky130_fd_pr__res_high_po w=0.35 l=53.35
xr1b r1m sm vss sky130_fd_pr__res_high_po w=0.35 l=53.35
xr2a sn r2m vss sky130_fd_pr__res_high_po w=0.35 l=53.35
xr2b r2m sm vss sky130_fd_pr__res_high_po w=0.35 l=53.35

* replica follower shifts vcm like the sense
xm5 vdd vcm sr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6 sr nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* error pair, 4.4 uA each, gm/ID 11 (tt table, VSG 0.72 V with the body effect)
* PMOS, because the shifted levels sit near 0.45 V.
xm7 d1 sm st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 cmc sr st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, two PMOS units
xm9 st pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, LVT as the trim sinks it matches, 0.88 uA/um at gm/ID 8 (tt table, L = 8 um)
* cmc is a high-gain output, not a diode. The core's own diode and cross-coupled branches hold the
* common mode with about 90 uS per side, so a diode output gave a CMFB loop gain below 0 dB.
xm10 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 nf=2 ad=1.39 as=1.39 pd=10.18 ps=10.18
xm11 cmc d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 nf=2 ad=1.39 as=1.39 pd=10.18 ps=10.18

* compensation, 8.2 pF of MIM in nine units and a zero near 0.5 MHz
* The zero keeps the margin at vc = 0.5 V, where the core's common-mode conductance is lowest.
xcc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc2 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc3 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc4 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc5 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc6 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc7 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc8 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xcc9 cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
xrz cmc cz vss sky130_fd_pr__res_high_po w=0.35 l=38
.ends cmfb
