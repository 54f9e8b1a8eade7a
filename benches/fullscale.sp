Baycif full-scale testbench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, 20 uA peak, its tone set before each transient
imix inn inp dc 0 ac 1 sin(0 20u 1.8meg)

xfilter vdd 0 inp inn outp outn vc baycif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl

* list the devices of every integrator
* Each device's own VDSAT is saved as a vector, so the post script judges it through the transient
* and not at the operating point. The braces end each variable name, which would otherwise run on
* through the dots.
set fs_vectors = ( v(vc) v(outp) v(outn) )
foreach stage xint1 xint2 xint3
  foreach device xm1p xm1n xm2p xm2n xm5p xm5n xm6p xm6n
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[id] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] )
  end
  foreach device xm3p xm4p xm3n xm4n xm7
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
  end
  foreach device xt1p xt1n xt2p xt2n xt6p xt6n
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vth] )
  end
end

* list the devices of every copy, unit and half
foreach stage xk11 xk21a xk21b xk12 xk32 xk23a xk23b xk33 xk3o
  foreach device xm1 xm2
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[id] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] )
  end
  foreach device xm5 xm6
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
  end
  foreach device xm3 xm4
    set fs_vectors = ( $fs_vectors @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfilter.xloops.{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vth] )
  end
end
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
