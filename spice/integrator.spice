* Integrator core
.subckt integrator vdd vss vc xp xn gp gn cmc pbias cp

* input branches, half a unit branch, 11 uA at tt
* 1.1 uA/um at L = 4 um is gm/ID 10.5 (tt table), with the 40 um2 gate of the integrating nodes.
* The gates are diode-connected through gp and gn, which the top level ties to the nodes.
xm1p xp gp s1p vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n xn gn s1n vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt1p s1p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xt1n s1n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xr1p s1p vss vss sky130_fd_pr__res_high_po w=0.69 l=68
xr1n s1n vss vss sky130_fd_pr__res_high_po w=0.69 l=68

* cross-coupled branches, gates on the other half, cancel the input branches' conductance
* They are 2.5% wider than the input branches, which cancels the output conductance on the node
* as well and lifts integrator 2's DC gain above 40 dB.
xm2p xp gn s2p vss sky130_fd_pr__nfet_01v8 w=10.25 l=4 nf=2 ad=2.97 as=2.97 pd=21.08 ps=21.08
xm2n xn gp s2n vss sky130_fd_pr__nfet_01v8 w=10.25 l=4 nf=2 ad=2.97 as=2.97 pd=21.08 ps=21.08
xt2p s2p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=9.02 l=8 nf=2 ad=2.62 as=2.62 pd=18.62 ps=18.62
xt2n s2n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=9.02 l=8 nf=2 ad=2.62 as=2.62 pd=18.62 ps=18.62
xr2p s2p vss vss sky130_fd_pr__res_high_po w=0.69 l=66.3
xr2n s2n vss vss sky130_fd_pr__res_high_po w=0.69 l=66.3

* sources of both branches, 13 uA each, 0.44 uA/um at L = 8 um, gm/ID 5.5 (tt table)
* Each carries its branch current plus half the trim current.
xm3p xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4p xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3n xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4n xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* common-mode trim sinks on the CMFB output, about 4 uA, 0.88 uA/um at gm/ID 8 (tt table, LVT, L = 8 um)
* LVT, so that the CMFB output sits low enough to keep the CMFB's error pair in saturation at fs.
xm5p xp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 nf=2 ad=1.39 as=1.39 pd=10.18 ps=10.18
xm5n xn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 nf=2 ad=1.39 as=1.39 pd=10.18 ps=10.18

* replica pair for the copies' sources, half a unit branch each
* The drains sum both halves into the PMOS diode, so that a copy's sources follow the common mode
* of the nodes and the copy passes only their difference, at power-up too.
xm6p cp xp s6p vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6n cp xn s6n vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt6p s6p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xt6n s6n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xr6p s6p vss vss sky130_fd_pr__res_high_po w=0.69 l=68
xr6n s6n vss vss sky130_fd_pr__res_high_po w=0.69 l=68
* replica diode, the unit copy's source at 22 uA
xm7 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends integrator
