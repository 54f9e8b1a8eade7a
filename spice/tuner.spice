* Automatic tuner
.subckt tuner vdd vss vcm nbias pbias ph1 ph2 hold rst_n auto vc missing

* control logic, minimum-size 1.8 V gates
* run = auto and rst_n and not hold and not missing
xinv_auto_p autob auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_auto_n autob auto vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_rst_p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_rst_n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_p1 nor1 autob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor_p2 nor2 rst nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor_p3 nor3 hold nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor_p4 run missing nor3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor_n1 run autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n2 run rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n3 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n4 run missing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_run_p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_run_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* conn = run or rst, the amplifier's output branch on its integrator
xconn_p1 cq rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xconn_p2 connb run cq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xconn_n1 connb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xconn_n2 connb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_conn_p conn connb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_conn_n conn connb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* complements of the phases for the transmission gates
xinv_ph1_p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xinv_ph1_n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xinv_ph2_p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xinv_ph2_n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* missing clock: each phase empties a small capacitor that a 0.25 uA source fills in a few tenths
* of a microsecond, a time that varies with process and temperature.
* The time must stay above the 156 ns between pulses of one phase, and short, because the loop
* amplifier slews vc for as long as the clock is missing and not yet seen. One capacitor for each
* phase, so that a clock stopped in either phase is seen.
xmiss1_src miss1_cap pbias_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss1_rst miss1_cap ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss1_c miss1_cap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xinv_miss1_p alive1 miss1_cap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_miss1_n alive1 miss1_cap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss2_src miss2_cap pbias_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss2_rst miss2_cap ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss2_c miss2_cap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xinv_miss2_p alive2 miss2_cap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_miss2_n alive2 miss2_cap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiss_p1 missing alive1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmiss_p2 missing alive2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmiss_n1 missing alive1 mq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmiss_n2 mq alive2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias of the tuner, off in manual mode
* pbias_on and nbias_on follow pbias and nbias while auto is high and turn their sources off otherwise.
xpon_t pbias_on autob pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpon_n pbias_on auto pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpon_off pbias_on auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnon_t nbias_on auto nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnon_p nbias_on autob nbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnon_off nbias_on autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PTAT core for dV, 1 uA at 27 C, a weak-inversion 1:8 pair over 72 kOhm
* dV is then PTAT and free of the resistor corner. The master's large-signal gm falls short of its
* small-signal gm by a share that grows as (dV/Ut)^2, the largest error that moves with
* temperature, so a PTAT dV holds that share, and the cutoff, over temperature.
xpt_n1 pt_a pt_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt_n2 pt_b pt_a pt_r vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xpt_r pt_r vss vss sky130_fd_pr__res_high_po w=0.35 l=79
xpt_p1 pt_a pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt_p2 pt_b pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt_off pt_b auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The leakage of an off device keeps the core out of its state without current.
xpt_start pt_a vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up of the core
* From a cold supply the leakage alone took 45 us to start the core, so a kick device pulls pt_b
* down while pt_start is high. A copy of the core's NMOS sinks 2 uA from pt_start once the core
* runs, against the 0.25 uA of its pull-up, and turns the kick off.
xpt_up pt_start pbias_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt_sense pt_start pt_a vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpt_kick pt_b pt_start pt_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt_kick_on pt_k auto vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dV source, 10 uA through 2 x 20 kOhm centred on vcm
* The switched capacitors load each end with about 38 kOhm, so dV settles near 0.13 V at 27 C and
* stays above 0.1 V at -20 C.
xdv_src ra pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xdv_ra ra vcm_tuner vss sky130_fd_pr__res_high_po w=0.69 l=43
xdv_rb vcm_tuner rb vss sky130_fd_pr__res_high_po w=0.69 l=43

* vcm reaches the tuner only in auto mode, so that its reservoirs do not load the filter's common
* mode in manual mode
xvcm_n vcm_tuner auto vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm_p vcm_tuner autob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdv_snk rb dv_ng vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16

* sink set by a copy of the source, so that no net current flows into vcm
xdv_ref dv_ng pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xdv_nd dv_ng dv_ng vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16

* reservoirs
xres_a ra vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xres_b rb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* master gates sample the reservoirs on ph1, with C_s
xsga_n ga ph1 ra vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsga_p ga ph1b ra vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsgb_n gb ph1 rb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgb_p gb ph1b rb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_a ga vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhold_b gb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* master, a quarter of the unit copy: one finger of each of its devices
xma da ga sa vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb db gb sb vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xta sa vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8 nf=1 ad=1.28 as=1.28 pd=9.68 ps=9.68
xtb sb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8 nf=1 ad=1.28 as=1.28 pd=9.68 ps=9.68
xra1 sa ra2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xra2 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xra3 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xra4 ra4 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xrb1 sb rb2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrb4 rb4 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xpa da cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb db cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* master's replica pair and diode, at the master's current density
xqa cpm ga qa vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqb cpm gb qb vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xua qa vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8 nf=1 ad=1.28 as=1.28 pd=9.68 ps=9.68
xub qb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8 nf=1 ad=1.28 as=1.28 pd=9.68 ps=9.68
xrqa1 qa rqa2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqa2 rqa2 rqa3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqa3 rqa3 rqa4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqa4 rqa4 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqb1 qb rqb2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqb2 rqb2 rqb3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqb3 rqb3 rqb4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrqb4 rqb4 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xqd cpm cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16

* master off in manual mode: its gates go to vss
xoff_a ga autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_b gb autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering: the master's outputs go to the summing nodes while run is high, to one dump node otherwise
* The two sides' outputs cancel on the dump node, which a resistor keeps near vcm.
xsta_n da run suma vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta_p da runb suma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n db run sumb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb_p db runb sumb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpa_n da runb dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpa_p da run dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpb_n db runb dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpb_p db run dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump dump vcm_tuner vss sky130_fd_pr__res_high_po w=0.69 l=20

* switched capacitors, charged from the reservoirs on ph1 and emptied into the summing nodes on ph2
* The ph2 switches are wider, because the master's current still flows through them at the end of
* the phase and leaves its drop on C_s.
xs1a_n csa ph1 ra vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1a_p csa ph1b ra vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs2a_n csa ph2 suma vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xs2a_p csa ph2b suma vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58
xs1b_n csb ph1 rb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1b_p csb ph1b rb vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs2b_n csb ph2 sumb vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xs2b_p csb ph2b sumb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58

* C_s, units of the filter's capacitor arrays
xcsa1 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa2 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa3 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa4 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa5 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa6 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa7 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb1 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb2 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb3 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb4 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb5 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb6 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb7 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63

* summing nodes
* The sawtooth that each ph2 leaves on them moves the lock by a ratio of MIM, so their size
* centres the cutoff over the corners.
xsum_a suma vss sky130_fd_pr__cap_mim_m3_1 w=53.4 l=53.4
xsum_b sumb vss sky130_fd_pr__cap_mim_m3_1 w=53.4 l=53.4

* loop amplifier, a Miller integrator
* The pair is LVT in weak inversion, for inputs down to 0.55 V, with 480 um2 gates for an offset
* sigma near 0.3 mV. Its LVT loads run at W/L = 2, which keeps their drains 0.8 V up at 1.62 V.
* The inputs are crossed because the output stage inverts.
xla_a la_d la_ia la_t vss sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xla_b la_x la_ib la_t vss sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xla_pd la_d la_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xla_po la_x la_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xla_tail la_t la_g vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=4 ad=0.53 as=0.53 pd=4.42 ps=4.42
xla_off la_g autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail current from an LVT device on vc, 0.6 uA at tt, 0.5 uA at ff_cold and 1.5 uA at ss_hot
* The tuning curve is steepest where its triode devices are just on, so a tail that grows as the
* square of their overdrive keeps the loop gain within about 3:1 over the corners instead of 20:1.
xsch_n sch_p vc sch_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsch_on sch_s auto vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsch_pd sch_p sch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsch_pm la_g sch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsch_nd la_g la_g vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=4 ad=0.53 as=0.53 pd=4.42 ps=4.42

* In hold the amplifier stays biased with its output branch parked on the diode, so that the
* integrator holds and restarts without a step.
xlr_n la_x conn la_o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr_p la_x connb la_o vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk_n la_x connb la_d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlk_p la_x conn la_d vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* In reset the amplifier follows the 1.0 V tap with vint as its feedback, which presets vint and
* leaves the integrator at its balance, so that nothing steps on release.
xia_sn la_ia rst_n sumb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia_sp la_ia rst sumb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia_rn la_ia rst vint vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia_rp la_ia rst_n vint vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_sn la_ib rst_n suma vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib_sp la_ib rst suma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_rn la_ib rst t10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib_rp la_ib rst_n t10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 8 uA at the mirror's current density, so that the systematic offset cancels
xlo_p vint la_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=12 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56
xlo_n vint nbias_on vss vss sky130_fd_pr__nfet_01v8 w=14.56 l=4 nf=4 ad=4.22 as=4.22 pd=30.28 ps=30.28

* integrating capacitor, 37 pF
xcint la_o vint sky130_fd_pr__cap_mim_m3_1 w=137 l=137

* reference ladder for the clamps and the preset, 1 uA: 0.5, 1.1 and 1.5 V at tt
* The taps fall by about 14% at ss_hot, where the tuner locks near 1.1 V.
xref_src t14 pbias_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=8 ad=0.67 as=0.67 pd=5.18 ps=5.18
xref_r1 t14 t10 vss sky130_fd_pr__res_high_po w=0.35 l=386
xref_r2 t10 t05 vss sky130_fd_pr__res_high_po w=0.35 l=579
xref_r3 t05 vss vss sky130_fd_pr__res_high_po w=0.35 l=482
xref_t pbias_ref autob pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xref_tn pbias_ref auto pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_off pbias_ref auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lower clamp, a follower whose diode sits on the 0.5 V tap
xcl_src g_lo pbias_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_d g_lo g_lo t05 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_f vdd g_lo vint vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcl_off g_lo autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* upper clamp, the same in PMOS on the 1.4 V tap
xch_snk g_hi nbias_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch_d g_hi g_hi t14 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch_f vss g_hi vint vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch_off g_hi auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ripple filter, pole near 200 kHz with the filter's gates on vc
xrf vint vf vss sky130_fd_pr__res_high_po w=0.69 l=26
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* output stage, a transmission gate that auto opens
* Standard-threshold devices, 0.5 um long, so that their leakage cannot move a vc that the pin holds
* on its own capacitance in manual mode.
xout_n vc auto vf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_p vc autob vf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tuner
