* Unit copy
.subckt copy vdd vss vc xp xn cp outp outn

* pair on the integrating nodes, 22 uA each at tt
* 1.1 uA/um at L = 4 um is gm/ID 10.5 (tt table), with an 80 um2 gate for matching
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* triode devices on vc, each beside its own resistor
* The resistor carries the branch current when vc is low and sets the lowest transconductance.
* W/L 2.2 lets vc = 1.4 V reach 2.31 MHz at ss_hot, where mobility is lowest. The tuned vc then
* lies between 0.70 V (ff_cold) and 1.07 V (ss_hot).
xm3 sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=8 nf=4 ad=5.1 as=5.1 pd=35.78 ps=35.78
xm4 sn vc vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=8 nf=4 ad=5.1 as=5.1 pd=35.78 ps=35.78
xr1 sp vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xr2 sn vss vss sky130_fd_pr__res_high_po w=0.69 l=34

* sources from the replica diode, 0.45 uA/um at L = 8 um, gm/ID 5.5 (tt table, past the gm/ID 6 row)
* Long and in strong inversion, because their mismatch and noise reach the next node directly.
xm5 outp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm6 outn cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends copy
