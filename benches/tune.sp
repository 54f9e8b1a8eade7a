Baycif tuning bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(outp) v(outn)

* An unreachable target must still print its end, so that the row fails.
set tune_report_end
.include $ROOT/benches/tune.ctl

* measure the tuned response
let gain = db(v(outp) - v(outn))
let gain_max = -1000
let gain_min = -1000
let gain_10m = -1000
let gain_edge = -1000
meas ac gain_max max gain from=1e3 to=1.92e6 > /dev/null
meas ac gain_min min gain from=1e3 to=1.92e6 > /dev/null
meas ac gain_10m find gain at=10e6 > /dev/null
meas ac gain_edge find gain at=1.92e6 > /dev/null
if gain_max = -1000 | gain_min = -1000 | gain_10m = -1000 | gain_edge = -1000
  echo "tune: a gain measure failed, run stopped"
  quit 1
end

* The band edge falls between sweep points, and max and min read only the points.
if gain_edge < gain_min
  let gain_min = gain_edge
end
if gain_edge > gain_max
  let gain_max = gain_edge
end

* response for the plot
set wr_singlescale
wrdata response.txt gain

* report
if tune_end = 0
  echo "vc_v = $&tuned_vc"
end
let f3db_mhz = f3db / 1e6
let ripple_db = gain_max - gain_min
let atten_10m_db = gain[0] - gain_10m
let dc_transimpedance_kohm = 10 ^ (gain[0] / 20) / 1e3
echo "f3db_mhz = $&f3db_mhz"
echo "ripple_db = $&ripple_db"
echo "atten_10m_db = $&atten_10m_db"
echo "dc_transimpedance_kohm = $&dc_transimpedance_kohm"
.endc

.end
