Baycif tuning curve bench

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
save v(outp) v(outn) v(inp) v(inn) vsupply#branch

* A corner that cannot reach 2.1 MHz still gives its curve, from the end that the search reached.
set tune_report_end
.include $ROOT/benches/tune.ctl

* operating point at the tuned vc
op
let vc_v = tuned_vc
let f3db_mhz = f3db / 1e6
let in_cm_v = (v(inp) + v(inn)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -i(vsupply) * 1e6
* tune.ctl prints vc_v itself when the search ends out of reach, so print it here only when tuned
if tune_end = 0
  echo "vc_v = $&vc_v"
end
echo "f3db_mhz = $&f3db_mhz"
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "supply_ua = $&supply_ua"

* cutoff from 0.5 V to 1.4 V in 50 mV steps
setplot const
let curve_points = 19
let curve_low = 0.5
let curve_step = 0.05
.include $ROOT/benches/curve.ctl

* table for the datasheet
setplot new
let vc = const.curve_vc
let cutoff = const.curve_f3db
setscale vc
set wr_singlescale
set wr_vecnames
wrdata tuning_curve.txt cutoff

* report the ends of the range
let f3db_low_mhz = cutoff[0] / 1e6
let f3db_high_mhz = cutoff[length(cutoff) - 1] / 1e6
let tuning_span = f3db_high_mhz / f3db_low_mhz
echo "f3db_low_mhz = $&f3db_low_mhz"
echo "f3db_high_mhz = $&f3db_high_mhz"
echo "tuning_span = $&tuning_span"
.endc

.end
