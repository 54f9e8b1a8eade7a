Baycif linearity bench

.include $ROOT/spice/baycif.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
rsupply supply vdd 1 noisy=0
vvc vcset 0 dc 0.9
rvc vcset vc 10k noisy=0

* mixer
imix inn inp dc 0 ac 1 sin(0 20u 500k)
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
wrdata linearity_zdc.txt v(outp) v(outn)

* full scale, 20 uA peak
echo "linearity: tuned at vc $&tuned_vc V, running 20 uA peak"
tran 2n 16u 11u 2n
wrdata linearity_20u.txt v(outp) v(outn)

* 14 uA peak for distortion
echo "linearity: running 14 uA peak"
alter @imix[sin] = [ 0 14u 500k ]
tran 2n 16u 11u 2n
wrdata linearity_14u.txt v(outp) v(outn)
.endc

.end
