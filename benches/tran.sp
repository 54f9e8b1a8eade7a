Baycif two-tone transient bench

.include $ROOT/spice/baycif.spice

* supply and control voltage
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1 noisy=0
vvc vcset 0 dc 0.9
rvc vcset vc 10k noisy=0

* mixer
imix inn inp dc 0 ac 1 sin(0 10u 500k)
imixhf inn inp dc 0 ac 0 sin(0 10u 10meg)
rmix inp inn 40k noisy=0
cmix inp inn 0.5p
cinp inp 0 1p
cinn inn 0 1p

* ADC input
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xfilter vdd 0 inp inn outp outn vc baycif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl

* transimpedance at 1 kHz
ac lin 1 1k 1k
wrdata tran_zdc.txt v(outp) v(outn)

* The supply waveform starts at 0 V, so the run begins with a dead circuit.
* The maximum step is fixed to give the 10 MHz tone 50 points a period.
echo "tran: tuned at vc $&tuned_vc V, running 40 us from power-up"
tran 2n 40u 35u 2n
wrdata tran_out.txt v(outp) v(outn)
.endc

.end
