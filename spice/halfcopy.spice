* Half copy
.subckt halfcopy vdd vss vc xp xn cp outp outn

* pair, half the unit width at the unit density, still a 40 um2 gate
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* triode devices at half the unit width, resistors at twice the unit value
xm3 sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xm4 sn vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xr1 sp vss vss sky130_fd_pr__res_high_po w=0.69 l=68
xr2 sn vss vss sky130_fd_pr__res_high_po w=0.69 l=68

* sources, half the unit width
xm5 outp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 outn cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends halfcopy
