* Unit copy
.subckt copy vdd vss vc xp xn cp outp outn

* pair on the integrating nodes, 25 uA each
* 1.25 uA/um at L = 4 um is gm/ID 10 (tt table), with an 80 um2 gate for matching
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* triode devices on vc, each beside its own resistor
* The resistor carries the branch current when vc is low and sets the lowest transconductance.
xm3 sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 sp vss vss sky130_fd_pr__res_high_po w=0.35 l=16
xr2 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=16

* sources from the replica diode, 1.04 uA/um at L = 4 um, gm/ID 5 (tt table)
xm5 outp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 outn cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends copy
