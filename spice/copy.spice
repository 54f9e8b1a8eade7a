* Unit copy
.subckt copy vdd vss vc xp xn outp outn nbias pbias

* input pair on the integrating nodes, 15 uA each
* 0.75 uA/um at L = 4 um is gm/ID 12, VDSAT 0.15 V (tt table), with the 80 um2 gate that
* the integrating nodes need for matching
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 outn xn sn vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails, three NMOS bias units, gm/ID 13 and VDSAT 0.14 V
xm3 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loads, three PMOS bias units, gm/ID 8 and VDSAT 0.2 V
xm5 outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm6 outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* degeneration tuned by vc
* The triode device (VT 0.45 V plus body effect) sets gm between the sources. The resistor alone sets
* the lowest gm, so the cutoff stays measurable with the triode device off.
xm7 sp vc sn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xr1 sp sn vss sky130_fd_pr__res_high_po w=0.35 l=58

* phase lead
* The capacitor across the degeneration cancels most of the lag of the pair's gate-source
* capacitance, which otherwise costs about 0.3 dB of ripple.
xc1 sp sn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends copy
