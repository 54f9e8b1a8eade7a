* Unit copy
.subckt copy vdd vss vc xp xn outp outn nbias pbias

* input pair on the integrating nodes
* gm/ID 13 at 15 uA, 80 um2 of gate for matching on the integrating node
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails, three bias units of 5 uA
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads, three bias units of 5 uA
xm5 outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* degeneration tuned by vc
* The triode device sets gm between sources; the resistor alone sets the lowest gm, so the cutoff stays
* measurable with the triode device off.
xm7 sp vc sn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xr1 sp sn vss sky130_fd_pr__res_high_po w=0.35 l=58
.ends copy
