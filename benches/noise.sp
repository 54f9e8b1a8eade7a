Baycif noise bench

.include $ROOT/spice/baycif.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
rsupply supply vdd 1 noisy=0
vvc vcset 0 dc 0.9
rvc vcset vc 10k noisy=0

* mixer
imix inn inp dc 0 ac 1
rmix inp inn 40k noisy=0
cmix inp inn 0.5p
cinp inp 0 1p
cinn inn 0 1p

* ADC input
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xfilter vdd 0 inp inn outp outn vc baycif

* KLU gives wrong .noise results, so keep the sparse solver.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl

* transimpedance at 1 kHz
ac lin 1 1k 1k
wrdata noise_zdc.txt v(outp) v(outn)

* Sweep past 2.1 MHz because a decade sweep stops at its last point below the
* stop frequency, and the post script integrates exactly to 2.1 MHz.
echo "noise: tuned at vc $&tuned_vc V, running .noise"
* A save list that names no noise vector makes .noise refuse to run.
save all
noise v(outp,outn) imix dec 50 1k 2.2meg
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc

.end
