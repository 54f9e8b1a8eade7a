* Beta-multiplier bias

.subckt bias vdd vss vc nbias pbias vcm

* core, a 1:4 pair over a lifted diode side, 4.4 uA at tt
* The resistor carries the lift's VGS as well as the pair's difference. That VGS rises at the slow,
* cold corner with the resistor, so the current moves by about 4% over the corners instead of the
* -27% to +40% of a plain beta multiplier.
* 0.44 uA/um at L = 4 um is gm/ID 14 (tt table, between the gm/ID 12 and 15 rows)
xcore_n1 core_n core_n lift vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2a core_p core_n top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2b core_p core_n top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2c core_p core_n top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2d core_p core_n top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lift, 0.11 uA/um at L = 4 um, weak inversion below the gm/ID 15 row (tt table)
* Its sources sit near the pair's, so the body effect of the two sides cancels.
xlift lift lift vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* resistor, about 125 kOhm in two pieces
* The tap over the lower 13 um sits about 60 mV above vss and is what the start-up testbench watches.
xdegeneration_top top degeneration vss sky130_fd_pr__res_high_po w=0.35 l=110
xdegeneration degeneration vss vss sky130_fd_pr__res_high_po w=0.35 l=13

* core mirror, 0.11 uA/um at L = 4 um, gm/ID 12 (tt table)
* LVT, so that the lifted pair keeps its drain room at 1.62 V
xcore_p1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcore_p2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up
* The long, narrow pull-up conducts under 1 uA, so it costs little once the loop runs. It keeps the
* injector on until core_n turns the sense device on.
xstart_pullup startup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense startup core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_inject core_p startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS unit, 4.4 uA, W = 8 um at L = 4 um, gm/ID 13 (tt table)
xfeed_n nbias core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xunit_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS unit, 4.4 uA, 0.44 uA/um at L = 8 um, gm/ID 5.5 (tt table)
* Fed from nbias, and L = 8 um like the integrator sources and the CMFB tails it sets
xfeed_p pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica of a core half branch, 2.5 PMOS units, 11 uA at tt
* Its devices are those of the integrator's half branch and its triode device is on vc, so that
* vcm is the level at which a unit copy carries twice its current.
xrep_p vcm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrep_n vcm vcm rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_t rep_s vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=8 nf=2 ad=2.55 as=2.55 pd=18.18 ps=18.18
xrep_r rep_s vss vss sky130_fd_pr__res_high_po w=0.69 l=68
.ends bias
