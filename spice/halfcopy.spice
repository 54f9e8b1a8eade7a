* Half copy
.subckt halfcopy vdd vss vc xp xn outp outn nbias pbias

* input pair, half the unit width at half its current
* same density as the unit (gm/ID 12), and still the 40 um2 gate of the integrating nodes
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tails, 7.5 uA
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads, 7.5 uA
xm5 outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* degeneration tuned by vc, twice the unit resistance
xm7 sp vc sn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 ad=0.42 as=0.42 pd=2.6 ps=2.6
xr1 sp sn vss sky130_fd_pr__res_high_po w=0.35 l=116.2

* phase lead, half the unit capacitance
xc1 sp sn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends halfcopy
