Baycif distortion sweep bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, its tone set before each transient
imix inn inp dc 0 ac 1 sin(0 20u 1.8meg)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl
echo "thd_sweep: tuned at vc $&tuned_vc V"

* settle at least 5.5 us, then read two periods
* The maximum step gives the fifth harmonic 40 points a period, as in the full-scale bench, and the
* run is stretched by two steps at each end of the window because $& prints six digits.
foreach tone 1800 500
  setplot const
  let sweep_freq = $tone * 1e3
  let sweep_step = 1 / (200 * sweep_freq)
  let sweep_settle = ceil(5.5e-6 * sweep_freq)
  let sweep_start = sweep_settle / sweep_freq - 2 * sweep_step
  let sweep_stop = (sweep_settle + 2) / sweep_freq + 2 * sweep_step
  foreach peak 2 5 10 14 20 25
    let sweep_peak = $peak * 1e-6
    alter @imix[sin] = [ 0 $&sweep_peak $&sweep_freq ]
    echo "thd_sweep: running $peak uA peak at $tone kHz"
    tran $&sweep_step $&sweep_stop $&sweep_start $&sweep_step
    wrdata thd_sweep_{$tone}k_{$peak}u.txt v(outp) v(outn)
  end
end
.endc

.end
