* Bench surroundings

* supply and control-voltage source impedances
rsupply supply vdd 1 noisy=0
rvc vcset vc 10k noisy=0

* mixer output impedance
rmix inp inn 400k noisy=0
cmix inp inn 0.5p
cinp inp 0 1p
cinn inn 0 1p

* ADC input, 1 pF of MIM per side
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
