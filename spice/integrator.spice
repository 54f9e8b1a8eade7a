* Integrator core
.subckt integrator vdd vss vc xp xn gp gn cmc pbias cp

* input branches, diode-connected on the integrating nodes, half a unit branch
* 1.25 uA/um at L = 4 um is gm/ID 10 (tt table), with the 40 um2 gate of the integrating nodes
xm1p xp gp s1p vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n xn gn s1n vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt1p s1p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n s1n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p s1p vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xr1n s1n vss vss sky130_fd_pr__res_high_po w=0.35 l=32

* cross-coupled branches, gates on the other half, cancel the input branches' conductance
xm2p xp gn s2p vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n xn gp s2n vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt2p s2p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2n s2n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p s2p vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xr2n s2n vss vss sky130_fd_pr__res_high_po w=0.35 l=32

* sources of both branches, 15 uA each at gm/ID 5 (tt table)
xm3p xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4p xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm3n xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4n xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* common-mode trim sinks, copies of the CMFB output diode
xm5p xp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
xm5n xn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38

* replica pair for the copies' sources, half a unit branch each
* Its drains sum both halves into the PMOS diode, so a copy's source follows the common mode of
* the nodes and the copy passes only their difference.
xm6p cp xp s6p vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6n cp xn s6n vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt6p s6p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6n s6n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6p s6p vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xr6n s6n vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xm7 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends integrator
