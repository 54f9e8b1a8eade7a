* Integrator core
.subckt integrator vdd vss inp inn xp xn cmc nbias pbias ap an gp gn

* input sense, 0.5 uA/um at L = 1 um, weak inversion past gm/ID 15 (tt table)
* Its VGS of about 0.62 V sets the input level, between the copy pair's drain need and the
* room left under the common-gate device's gate.
xm1p ap inp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n an inn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense loads, one PMOS bias unit
xm2p ap pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2n an pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common gate into the integrating nodes, 25 uA
* 1.25 uA/um at L = 0.5 um, gm/ID above 15 and fT above 3 GHz. LVT and short, so that its gate stays
* 0.25 V below the supply at ss_cold.
xm3p xp gp inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3n xn gn inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input sinks, 25 uA from the CMFB output diode at five times its width
* 2.1 uA/um at L = 4 um is gm/ID 7 (tt table). The low gm/ID keeps their thermal noise down, which
* dominates at integrator 2 because its errors are referred 2:1 to the input.
xm4p inp cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4n inn cmc vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sources of the integrating nodes, five PMOS units, gm/ID 8
xm5p xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm5n xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation of the input loop, 0.5 pF
xc1p ap vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1n an vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends integrator
