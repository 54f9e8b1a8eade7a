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

* tuner pins in manual mode: the tuner off, vc set by the vc pin
* auto, ph1 and ph2 at ground, rst_n and hold at the supply
vauto auto 0 dc 0
vph1 ph1 0 dc 0
vph2 ph2 0 dc 0
vrst_n rst_n vdd dc 0
vhold hold vdd dc 0
