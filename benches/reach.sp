Baycif reach bench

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

* cutoff from 0.5 V to 1.4 V in 25 mV steps
setplot const
let curve_points = 37
let curve_low = 0.5
let curve_step = 0.025
.include $ROOT/benches/curve.ctl

* Read the slope from 0.575 V up, 0.1 V below the least tuned vc that the sign-off allows.
setplot const
let slope_from = 0.575
let slope_least = 1e12
let slope_index = 0
while slope_index < curve_points - 1
  if curve_vc[slope_index] > slope_from - 1e-6
    let slope = (curve_f3db[slope_index + 1] - curve_f3db[slope_index]) / curve_step
    if slope < slope_least
      let slope_least = slope
    end
  end
  let slope_index = slope_index + 1
end

* report
let f3db_low_mhz = curve_f3db[0] / 1e6
let f3db_high_mhz = curve_f3db[curve_points - 1] / 1e6
let slope_least_mhz_per_v = slope_least / 1e6
let tuning_span = f3db_high_mhz / f3db_low_mhz
echo "f3db_low_mhz = $&f3db_low_mhz"
echo "f3db_high_mhz = $&f3db_high_mhz"
echo "slope_least_mhz_per_v = $&slope_least_mhz_per_v"
echo "tuning_span = $&tuning_span"
.endc

.end
