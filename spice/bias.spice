* Beta-multiplier bias

.subckt bias vdd vss vc nbias pbias vcm
* vc is unconnected here and only keeps the port list fixed.

* Set the current with the 1:4 pair
* 0.5 uA/um at L = 2 um is gm/ID 17.6 (tt table), so gm of the pair tracks 1/R of the resistor.
xcore_n1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2a core_p core_n degeneration vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2b core_p core_n degeneration vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2c core_p core_n degeneration vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2d core_p core_n degeneration vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdegeneration degeneration vss vss sky130_fd_pr__res_high_po_1p41 l=47

* Mirror the core current, 1 uA/um at L = 2 um, gm/ID 7.9 and VSG 1.25 V (tt table)
xcore_p1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_p2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Start the loop from zero current
* The long, narrow pull-up conducts under 1 uA, so it costs little once the loop runs.
* The pull-up keeps the injector on until core_n turns the sense device on.
xstart_pullup startup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense startup core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_inject core_p startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copy 5 uA into the NMOS unit, W = 8 um at L = 4 um, gm/ID 13 (tt table)
xfeed_n nbias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Copy 5 uA into the PMOS unit, W = 16 um at L = 4 um, gm/ID 8 (tt table)
* The feed is an NMOS unit on nbias, so that the PMOS loads track the NMOS tails they face.
* LVT, because a long pfet_01v8 (VT near 1 V) leaves the integrating nodes too little room at ss_cold
xfeed_p pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica of a core branch
xrep_p vcm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.6 as=3.6 pd=25.6 ps=25.6
xrep_n vcm vcm rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_t rep_s vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_r rep_s vss vss sky130_fd_pr__res_high_po w=0.35 l=32
.ends bias
