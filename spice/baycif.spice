* Baycif filter top level
.subckt baycif vdd vss inp inn outp outn vc
xloops vdd vss inp inn outp outn vc a1p a1n a1p a1n m1 m1 a2p a2n a2p a2n m2 m2 a3p a3n a3p a3n m3 m3 baycif_loops
.ends baycif

* The loops are closed one level up, so that the loop bench can open each of them at a port.
.subckt baycif_loops vdd vss inp inn outp outn vc a1p a1n g1p g1n m1o m1i a2p a2n g2p g2n m2o m2i
+ a3p a3n g3p g3n m3o m3i

* bias
xbias vdd vss vc nbias pbias vcm bias

* integrator 1, input summing node is the filter input
xint1 vdd vss inp inn x1p x1n m1i nbias pbias a1p a1n g1p g1n integrator
xcm1 vdd vss x1p x1n vcm m1o nbias pbias cmfb
xc1p x1p vss sky130_fd_pr__cap_mim_m3_1 w=67.8 l=67.8
xc1n x1n vss sky130_fd_pr__cap_mim_m3_1 w=67.8 l=67.8

* integrator 2
xint2 vdd vss in2p in2n x2p x2n m2i nbias pbias a2p a2n g2p g2n integrator
xcm2 vdd vss x2p x2n vcm m2o nbias pbias cmfb
xc2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
xc2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4

* integrator 3
xint3 vdd vss in3p in3n x3p x3n m3i nbias pbias a3p a3n g3p g3n integrator
xcm3 vdd vss x3p x3n vcm m3o nbias pbias cmfb
xc3p x3p vss sky130_fd_pr__cap_mim_m3_1 w=67.8 l=67.8
xc3n x3n vss sky130_fd_pr__cap_mim_m3_1 w=67.8 l=67.8

* ladder, a crossed pair of outputs is a plus sign
* -I1 and -2*I2s into integrator 1
xk11 vdd vss vc x1p x1n inp inn nbias pbias copy
xk21a vdd vss vc x2p x2n inp inn nbias pbias copy
xk21b vdd vss vc x2p x2n inp inn nbias pbias copy
* I1/2 and -I3/2 into integrator 2
xk12 vdd vss vc x1p x1n in2n in2p nbias pbias halfcopy
xk32 vdd vss vc x3p x3n in2p in2n nbias pbias halfcopy
* 2*I2s and -I3 into integrator 3
xk23a vdd vss vc x2p x2n in3n in3p nbias pbias copy
xk23b vdd vss vc x2p x2n in3n in3p nbias pbias copy
xk33 vdd vss vc x3p x3n in3p in3n nbias pbias copy
* I3 into the output load
xk3o vdd vss vc x3p x3n outn outp nbias pbias copy

* output load, centre tap on its own divider
* The divider is 2 x 20 kOhm, so that a 2 uA imbalance of the output copy at ff_hot moves the output
* common mode by 40 mV.
xrl1 outp ct vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrl2 ct outn vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrd1 vdd ct vss sky130_fd_pr__res_high_po w=0.35 l=20.55
xrd2 ct vss vss sky130_fd_pr__res_high_po w=0.35 l=20.55

* estimated wire loads, removed once the layout is extracted
cw1p inp vss 30f
cw1n inn vss 30f
cw2p in2p vss 30f
cw2n in2n vss 30f
cw3p in3p vss 30f
cw3n in3n vss 30f
cwx1p x1p vss 40f
cwx1n x1n vss 40f
cwx2p x2p vss 40f
cwx2n x2n vss 40f
cwx3p x3p vss 40f
cwx3n x3n vss 40f
cwop outp vss 20f
cwon outn vss 20f
.ends baycif_loops
