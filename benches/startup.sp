Baycif start-up testbench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice
.param ramp=10u

* supply, ramped from 0 V in the transient
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(supply) v(xfilter.xloops.xbias.degeneration) v(xfilter.m1) v(xfilter.m2) v(xfilter.m3)
.include $ROOT/benches/tune.ctl

* reference levels at full supply
op
let ref_bias = v(xfilter.xloops.xbias.degeneration)
let ref_cm1 = v(xfilter.m1)
let ref_cm2 = v(xfilter.m2)
let ref_cm3 = v(xfilter.m3)
let ref_supply = v(supply) - v(vdd)

* Keep the references in the const plot, which every transient below can read.
set op_plot = $curplot
setplot const
foreach name ref_bias ref_cm1 ref_cm2 ref_cm3 ref_supply
  let $name = {$op_plot}.$name
end
let never = 1000
let window = 0.02
let settle_worst = 0
let power_mw = 0

* The core resistor carries about 5 uA into 11 kOhm, 55 mV at tt.
let design_bias = 0.055
if ref_bias < 0.5*design_bias | ref_bias > 2*design_bias
  echo "startup: the operating point has the bias off ($&ref_bias V across its resistor), run stopped"
  quit 1
end

* A ramp settles when every watched level enters its window and stays there.
foreach ramp_s 10e-6 1e-3
  alterparam ramp = $ramp_s
  reset
  let stop_time = $ramp_s + 50e-6
  let step_time = $ramp_s/500
  tran $&step_time $&stop_time
  let points = length(time)
  let settle = 0
  let level_bias = v(xfilter.xloops.xbias.degeneration)
  let outside = abs(level_bias - ref_bias) gt window*ref_bias
  let outside = outside + (abs(v(xfilter.m1) - ref_cm1) gt window*ref_cm1)
  let outside = outside + (abs(v(xfilter.m2) - ref_cm2) gt window*ref_cm2)
  let outside = outside + (abs(v(xfilter.m3) - ref_cm3) gt window*ref_cm3)
  let outside = outside + (abs(v(supply) - v(vdd) - ref_supply) gt window*ref_supply)
  let last = vecmax((outside gt 0)*vector(points))
  if last >= points - 1
    let settle = never
  else
    let settle = (time[last + 1] - $ramp_s)*1e6
    if settle < 0
      let settle = 0
    end
  end
  echo "startup: ramp $ramp_s s settles $&settle us after its end"
  if settle > const.settle_worst
    let const.settle_worst = settle
  end

  * supply power at the end of the fast ramp
  if $ramp_s = 10e-6
    meas tran supply_avg avg v(supply) from=50e-6 to=60e-6
    meas tran drop_avg avg v(vdd) from=50e-6 to=60e-6
    let const.power_mw = supply_avg*(supply_avg - drop_avg)*1e3
  end
end

let settle_us = const.settle_worst
let power = const.power_mw
echo "settle_us = $&settle_us"
echo "power_mw = $&power"
.endc

.end
