Baycif noise bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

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
