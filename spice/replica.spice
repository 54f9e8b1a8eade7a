* Second replica pair of integrator 2

.subckt replica vdd vss vc xp xn cp

* pair, as the core's replica pair, half a unit branch each
* Integrator 2 feeds four unit copies, so its copy source node carries 19 pF of PMOS gates. One
* replica diode put that node's pole near 1 MHz, and at vc = 1.4 V the core's common-mode loop
* read a resonance there. A second pair and diode double its transconductance.
xm6p cp xp s6p vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6n cp xn s6n vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt6p s6p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xt6n s6n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xr6p s6p vss vss sky130_fd_pr__res_high_po w=0.69 l=68
xr6n s6n vss vss sky130_fd_pr__res_high_po w=0.69 l=68

* diode, as the core's replica diode at 22 uA
xm7 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends replica
