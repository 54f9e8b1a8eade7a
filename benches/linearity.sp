Baycif linearity bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1 sin(0 20u 500k)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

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
