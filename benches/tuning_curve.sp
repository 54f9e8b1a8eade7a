Baycif tuning curve bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc baycif

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) vsupply#branch
.include $ROOT/benches/tune.ctl

* operating point at the tuned vc
op
let vc_v = tuned_vc
let in_cm_v = (v(inp) + v(inn)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -i(vsupply) * 1e6
echo "vc_v = $&vc_v"
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "supply_ua = $&supply_ua"

* Keep the curve in the const plot, so that it survives every new AC plot.
setplot const
let curve_points = 19
let curve_low = 0.5
let curve_step = 0.05
let curve_vc = vector(curve_points)
let curve_f3db = vector(curve_points)
let curve_index = 0

while curve_index < curve_points

  * sweep at the next control voltage
  setplot const
  let curve_vc[curve_index] = curve_low + curve_step * curve_index
  let point_vc = curve_vc[curve_index]
  alter vvc dc = point_vc
  ac dec 100 1k 100meg

  * find the -3 dB point against the 1 kHz gain
  let point_gain = db(v(outp) - v(outn))
  let point_drop = point_gain - point_gain[0] + 3
  let point_f3db = -1
  meas ac point_f3db when point_drop=0 fall=1 > /dev/null

  * A failed meas keeps the value it had, so test for the sentinel and stop.
  if point_f3db <= 0
    echo "tuning_curve: no -3 dB point between 1 kHz and 100 MHz at vc $&point_vc V, run stopped"
    quit 1
  end
  let curve_f3db[curve_index] = point_f3db
  echo "tuning_curve: vc $&point_vc V, -3 dB at $&point_f3db Hz"
  let curve_index = curve_index + 1
end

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
