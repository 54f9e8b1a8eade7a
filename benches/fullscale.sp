Baycif full-scale testbench

* Run by benches/fullscale.py.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, 20 uA peak, its tone set before each transient
imix inn inp dc 0 ac 1 sin(0 20u 1.8meg)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl

* list every device of every integrator and copy
* The list is written by benches/fullscale.py from the netlist, so it holds the fingers of a drawn
* cell as extracted. Each device's own VDSAT is saved as a vector, so the testbench judges it through
* the transient and not at the operating point.
.include $SIGNOFF_DIR/fullscale_vectors.ctl
save $fs_vectors

* read the bias of every device at the tuned vc
echo "fullscale: tuned at vc $&tuned_vc V, reading the operating point"
op
wrdata fullscale_op.txt $fs_vectors

* run each tone ten periods to settle, then two to read
* The maximum step gives the fifth harmonic 40 points a period. The run is stretched by two steps
* at each end of the window because $& prints six digits.
foreach tone 1800 1920 2200
  let fs_freq = $tone * 1e3
  let fs_step = 1 / (200 * fs_freq)
  let fs_start = 10 / fs_freq - 2 * fs_step
  let fs_stop = 12 / fs_freq + 2 * fs_step
  alter @imix[sin] = [ 0 20u $&fs_freq ]
  echo "fullscale: running $tone kHz"
  tran $&fs_step $&fs_stop $&fs_start $&fs_step
  wrdata fullscale_{$tone}k.txt $fs_vectors
end
.endc

.end
