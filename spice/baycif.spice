* Baycif filter top level
.subckt baycif vdd vss inp inn outp outn vc auto rst_n ph1 ph2 hold missing
xloops vdd vss inp inn outp outn vc auto rst_n ph1 ph2 hold missing
+ inp inn m1 m1 x2p x2n x2p x2n m2 m2 x3p x3n x3p x3n m3 m3 baycif_loops
.ends baycif

* The loops are closed one level up, so that the loop testbench can open each of them at a port.
* The integrating nodes of integrator 1 are the filter inputs.
.subckt baycif_loops vdd vss inp inn outp outn vc auto rst_n ph1 ph2 hold missing g1p g1n m1o m1i a2p a2n g2p g2n m2o m2i
+ a3p a3n g3p g3n m3o m3i

* bias
xbias vdd vss vc nbias pbias vcm bias

* integrator 1, drawn
* Its own loss copy is closed onto its nodes here, so that a testbench can open it.
xint1 vdd vss vc inp inn g1p g1n m1o m1i inp inn a2n a2p vcm nbias pbias integrator1

* integrator 2
xint2 vdd vss vc a2p a2n g2p g2n m2i pbias cp2 integrator
xrep2 vdd vss vc a2p a2n cp2 replica
xcm2 vdd vss a2p a2n vcm m2o nbias pbias cmfb
xc2p a2p vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xc2n a2n vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4

* integrator 3
xint3 vdd vss vc a3p a3n g3p g3n m3i pbias cp3 integrator
xcm3 vdd vss a3p a3n vcm m3o nbias pbias cmfb
xc3p a3p vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84
xc3n a3n vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84

* ladder, a crossed pair of outputs is a plus sign
* -2*I2s into integrator 1, whose own loss is in its cell
xk21a vdd vss vc a2p a2n cp2 inp inn copy
xk21b vdd vss vc a2p a2n cp2 inp inn copy
* -I3/2 into integrator 2, with I1/2 from the cell of integrator 1
xk32 vdd vss vc a3p a3n cp3 a2p a2n halfcopy
* 2*I2s and -I3 into integrator 3
xk23a vdd vss vc a2p a2n cp2 a3n a3p copy
xk23b vdd vss vc a2p a2n cp2 a3n a3p copy
xk33 vdd vss vc a3p a3n cp3 a3p a3n copy
* I3 into the output load
xk3o vdd vss vc a3p a3n cp3 outn outp copy

* output load, centre tap on its own divider
xrl1 outp ct vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrl2 ct outn vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrd1 vdd ct vss sky130_fd_pr__res_high_po w=0.35 l=42.7
xrd2 ct vss vss sky130_fd_pr__res_high_po w=0.35 l=42.7

* estimated wire loads of the blocks not drawn
cwx2p a2p vss 60f
cwx2n a2n vss 60f
cwx3p a3p vss 60f
cwx3n a3n vss 60f
cwc2 cp2 vss 20f
cwc3 cp3 vss 20f
cwop outp vss 20f
cwon outn vss 20f

* tuner, last, so that the mismatch draws of the blocks above stay as they were
xtune vdd vss vcm nbias pbias ph1 ph2 hold rst_n auto vc missing tuner
.ends baycif_loops
