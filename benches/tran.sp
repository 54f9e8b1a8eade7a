Baycif two-tone transient bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1 sin(0 10u 500k)
imixhf inn inp dc 0 ac 0 sin(0 10u 10meg)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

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
