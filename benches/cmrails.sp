Baycif common-mode recovery testbench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice
.param start=0 step=10u

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, with a common-mode pulse into both pins
imix inn inp dc 0 ac 1
istepp inp 0 dc 0 pwl(0 0 30u 0 30.01u {step} 32u {step} 32.01u 0)
istepn inn 0 dc 0 pwl(0 0 30u 0 30.01u {step} 32u {step} 32.01u 0)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

* every integrating node starts at one rail, integrator 1's are the inputs
.ic v(inp)={start*vdd} v(inn)={start*vdd}
.ic v(xfilter.x2p)={start*vdd} v(xfilter.x2n)={start*vdd}
.ic v(xfilter.x3p)={start*vdd} v(xfilter.x3n)={start*vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xfilter.xloops.vcm) v(inp) v(inn) v(xfilter.x2p) v(xfilter.x2n) v(xfilter.x3p) v(xfilter.x3n)
.include $ROOT/benches/tune.ctl

* A run settles when the common mode of every integrator is within 10 mV of its level at the end
* of the run, and that level is within 60 mV of vcm.
setplot const
let window = 0.01
let offset = 0.06
let never = 1000
let rails_worst = 0
let pulse_worst = 0
foreach rail 0 1
  alterparam start = $rail
  reset
  tran 10n 45u uic
  let points = length(time)
  let cm1 = (v(inp) + v(inn))/2 - v(xfilter.xloops.vcm)
  let cm2 = (v(xfilter.x2p) + v(xfilter.x2n))/2 - v(xfilter.xloops.vcm)
  let cm3 = (v(xfilter.x3p) + v(xfilter.x3n))/2 - v(xfilter.xloops.vcm)
  meas tran end1 avg cm1 from=43u to=45u > /dev/null
  meas tran end2 avg cm2 from=43u to=45u > /dev/null
  meas tran end3 avg cm3 from=43u to=45u > /dev/null
  let outside = (abs(cm1 - end1) gt window) + (abs(cm2 - end2) gt window) + (abs(cm3 - end3) gt window)
  let stray = (abs(end1) gt offset) + (abs(end2) gt offset) + (abs(end3) gt offset)

  * power-up part, before the pulse at 30 us
  let before = (time lt 30e-6)
  let last = vecmax((outside gt 0)*before*vector(points))
  let settle = never
  if time[last + 1] < 30e-6 & stray = 0
    let settle = time[last + 1]*1e6
  end
  echo "cmrails: integrating nodes from rail $rail settle $&settle us after power-up"
  if settle > const.rails_worst
    let const.rails_worst = settle
  end

  * pulse part, 10 uA of common mode into both inputs from 30 to 32 us
  let last = vecmax((outside gt 0)*vector(points))
  let settle = never
  if last < points - 1 & stray = 0
    let settle = time[last + 1]*1e6 - 32
    if settle < 0
      let settle = 0
    end
  end
  echo "cmrails: common-mode pulse settles $&settle us after its end"
  if settle > const.pulse_worst
    let const.pulse_worst = settle
  end
end

let rails = const.rails_worst
let pulses = const.pulse_worst
echo "rails_settle_us = $&rails"
echo "cm_pulse_settle_us = $&pulses"
.endc

.end
