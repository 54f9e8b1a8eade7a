* Integrator block testbench circuit

* The ladder is opened into a chain, so that each integrator under test is driven alone while
* it keeps the loads and node devices it has in baycif_loops. Integrators 1 and 3 feed
* integrator 2 through their half copies, and read their own inputs from a quiet integrator q.
* Integrator 2's copies and the opened own-loss copies of integrators 1 and 3 go into the
* lossy load integrators l1 and l3. Every block and size follows spice/baycif.spice, and an
* instance that stands in for a filter instance keeps its name with a suffix for its role.
* The opened copy outputs (k11 from the cell of integrator 1, k23, k33) reach their loads through
* the testbench's probes.
.subckt integrator_blocks vdd vss vc inp inn a2p a2n a3p a3n
+ k11p k11n k23p k23n k33p k33n l1p l1n l3p l3n

* bias
xbias vdd vss vc nbias pbias vcm bias

* integrator 1 under test, its own loss opened at k11p/k11n
xint1 vdd vss vc inp inn inp inn m1 m1 k11p k11n a2n a2p vcm nbias pbias integrator1
xk21a_q vdd vss vc qp qn cpq inp inn copy
xk21b_q vdd vss vc qp qn cpq inp inn copy
rmix_1 inp inn 400k noisy=0
cmix_1 inp inn 0.5p
cinp_1 inp 0 1p
cinn_1 inn 0 1p

* integrator 2 under test
xint2 vdd vss vc a2p a2n a2p a2n m2 pbias cp2 integrator
xrep2 vdd vss vc a2p a2n cp2 replica
xcm2 vdd vss a2p a2n vcm m2 nbias pbias cmfb
xc2p a2p vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xc2n a2n vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xk21a vdd vss vc a2p a2n cp2 l1p l1n copy
xk21b vdd vss vc a2p a2n cp2 l1p l1n copy
xk23a vdd vss vc a2p a2n cp2 k23p k23n copy
xk23b vdd vss vc a2p a2n cp2 l3n l3p copy

* integrator 3 under test, its own loss opened at k33p/k33n
xint3 vdd vss vc a3p a3n a3p a3n m3 pbias cp3 integrator
xcm3 vdd vss a3p a3n vcm m3 nbias pbias cmfb
xc3p a3p vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84
xc3n a3n vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84
xk32 vdd vss vc a3p a3n cp3 a2p a2n halfcopy
xk33 vdd vss vc a3p a3n cp3 k33p k33n copy
xk3o vdd vss vc a3p a3n cp3 outn outp copy
xk23a_q vdd vss vc qp qn cpq a3n a3p copy
xk23b_q vdd vss vc qp qn cpq a3n a3p copy

* output load of integrator 3
xrl1 outp ct vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrl2 ct outn vss sky130_fd_pr__res_high_po w=0.35 l=5.48
xrd1 vdd ct vss sky130_fd_pr__res_high_po w=0.35 l=42.7
xrd2 ct vss vss sky130_fd_pr__res_high_po w=0.35 l=42.7
xcadcp_3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcadcn_3 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* quiet integrator, sized as integrator 2 and made lossy by a unit copy
xint2_q vdd vss vc qp qn qp qn mq pbias cpq integrator
xcm2_q vdd vss qp qn vcm mq nbias pbias cmfb
xc2p_q qp vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xc2n_q qn vss sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xk33_q vdd vss vc qp qn cpq qp qn copy

* load integrator 1, with its own loss and the mixer
* Its half copy also goes back to its own nodes, which leaves it a loss of 1.5 units.
xint1_l vdd vss vc l1p l1n l1p l1n ml1 ml1 l1p l1n l1p l1n vcm nbias pbias integrator1
rmix_l l1p l1n 400k noisy=0
cmix_l l1p l1n 0.5p
cinp_l l1p 0 1p
cinn_l l1n 0 1p

* load integrator 3, with its own loss
xint3_l vdd vss vc l3p l3n l3p l3n ml3 pbias cpl3 integrator
xcm3_l vdd vss l3p l3n vcm ml3 nbias pbias cmfb
xc3p_l l3p vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84
xc3n_l l3n vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84
xk33_l vdd vss vc l3p l3n cpl3 l3p l3n copy

* estimated wire loads, as in baycif_loops
cwx2p a2p vss 60f
cwx2n a2n vss 60f
cwx3p a3p vss 60f
cwx3n a3n vss 60f
cwc2 cp2 vss 20f
cwc3 cp3 vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwx2p_q qp vss 60f
cwx2n_q qn vss 60f
cwc2_q cpq vss 20f
cwx3p_l l3p vss 60f
cwx3n_l l3n vss 60f
cwc3_l cpl3 vss 20f
.ends integrator_blocks
