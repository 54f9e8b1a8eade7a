Baycif tuner faults of use bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* clock of 19.2 MHz divided by four
.param tclk = {1/19.2e6}
.param tcycle = {4*tclk}
.param release = 2u

* Every fault starts and ends in the dead time before a ph1, so that no phase is cut short.
* The tuner settles for 80 us, and each fault is followed by 70 us to recover.
.param clock_stop = {release + 384*tcycle - tclk/2}
.param clock_start = {clock_stop + 96*tcycle}
.param auto_off = {clock_start + 336*tcycle}
.param auto_on = {auto_off + 96*tcycle}
.param reset_on = {auto_on + 336*tcycle}
.param reset_off = {reset_on + 10*tcycle}

* supply
vsupply supply 0 dc {vdd}

* The vc pin is left open, as a user leaves it in auto mode, and only its load is connected.
* The manual source stays behind an open switch until the AC runs.
vvc vcdrive 0 dc 1.0
rvcswitch vcdrive vcset 1e12
cvc vc 0 10p

* mode and reset
vauto autodrive 0 dc {vdd} pwl(0 {vdd} {auto_off} {vdd} {auto_off + 1n} 0 {auto_on} 0 {auto_on + 1n} {vdd})
vrst rstdrive 0 dc 0 pwl(0 0 {release} 0 {release + 1n} {vdd}
+ {reset_on} {vdd} {reset_on + 1n} 0 {reset_off} 0 {reset_off + 1n} {vdd})
rauto autodrive auto 500
rrst rstdrive rst_n 500

* hold is high in reset and in manual mode, as the logic drives it
vhold holddrive 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 1n} 0
+ {auto_off} 0 {auto_off + 1n} {vdd} {auto_on} {vdd} {auto_on + 1n} 0
+ {reset_on} 0 {reset_on + 1n} {vdd} {reset_off} {vdd} {reset_off + 1n} 0)
rhold holddrive hold 500

* The logic stops the phases in reset and in manual mode, and a stopped clock stops them too.
vclock clock_enable 0 dc 1 pwl(0 1 {clock_stop} 1 {clock_stop + 1n} 0 {clock_start} 0 {clock_start + 1n} 1
+ {auto_off} 1 {auto_off + 1n} 0 {auto_on} 0 {auto_on + 1n} 1
+ {reset_on} 1 {reset_on + 1n} 0 {reset_off} 0 {reset_off + 1n} 1)

* phases from the end of reset, each high for one clock period
vph1 ph1clock 0 dc 0 pulse(0 {vdd} {release} 1n 1n {tclk - 1n} {tcycle})
vph2 ph2clock 0 dc 0 pulse(0 {vdd} {release + 2*tclk} 1n 1n {tclk - 1n} {tcycle})
bph1 ph1drive 0 v = v(ph1clock) * v(clock_enable)
bph2 ph2drive 0 v = v(ph2clock) * v(clock_enable)
rph1 ph1drive ph1 500
rph2 ph2drive ph2 500

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(vc) v(supply) v(auto) v(rst_n) v(clock_enable) v(outp) v(outn)

* The hold figures are read on vc. The recovery figures are read on the cutoff, through the slope of
* the tuning curve at the settled vc, because 1% of vc moves the cutoff by 1.8% at tt and 4.1% at ff_cold.

* Keep the figures in the const plot, which every later analysis can read.
setplot const
let fault_count = 3
let fault_start = vector(3)
let fault_end = vector(3)
let window_stop = vector(3)
let hold_pct = vector(3)
let recover_us = vector(3)
let final_vc = vector(3)
let vc_settled = 0
let f3db_vc_slope = 0

* faults in turn: phases stopped, auto off and on, reset
* The maximum step is one phase, and the edges set their own breakpoints.
echo "tuner_faults: running 334 us in auto mode with the phases stopped, auto off and on, and a reset"
tran 10n 334.2u 0 52n
set fault_plot = $curplot
let run_end = time[length(time) - 1]

* Read each fault from the waves that made it, so the windows follow the sources.
let half_supply = vecmax(v(supply)) / 2
let clock_stop = -1
let clock_start = -1
let auto_off = -1
let auto_on = -1
let reset_on = -1
let reset_off = -1
meas tran clock_stop when v(clock_enable)=0.5 fall=1 > /dev/null
meas tran clock_start when v(clock_enable)=0.5 rise=1 > /dev/null
meas tran auto_off when v(auto)=$&half_supply fall=1 > /dev/null
meas tran auto_on when v(auto)=$&half_supply rise=1 > /dev/null
meas tran reset_on when v(rst_n)=$&half_supply fall=1 > /dev/null
meas tran reset_off when v(rst_n)=$&half_supply rise=2 > /dev/null
if clock_stop < 0 | clock_start < 0 | auto_off < 0 | auto_on < 0 | reset_on < 0 | reset_off < 0
  echo "tuner_faults: a fault instant was not found in its drive, run stopped"
  quit 1
end
let fault_start[0] = clock_stop
let fault_end[0] = clock_start
let window_stop[0] = auto_off
let fault_start[1] = auto_off
let fault_end[1] = auto_on
let window_stop[1] = reset_on
let fault_start[2] = reset_on
let fault_end[2] = reset_off
let window_stop[2] = run_end

* settled vc before the first fault
let window_wave = v(vc)
let window_from = clock_stop - 10e-6
let window_to = clock_stop
.include $ROOT/benches/window.ctl
let const.vc_settled = window_avg

let fault_index = 0
while fault_index < fault_count

  * vc before the fault, over its last 10 us
  let window_from = fault_start[fault_index] - 10e-6
  let window_to = fault_start[fault_index]
  .include $ROOT/benches/window.ctl
  let before = window_avg

  * largest deviation while the fault lasts
  let window_from = fault_start[fault_index]
  let window_to = fault_end[fault_index]
  .include $ROOT/benches/window.ctl
  let deviation = abs(window_max - before)
  if abs(window_min - before) > deviation
    let deviation = abs(window_min - before)
  end
  let hold_pct[fault_index] = deviation / before * 100

  * final vc, over the last 10 us before the next fault or the end
  let window_from = window_stop[fault_index] - 10e-6
  let window_to = window_stop[fault_index]
  .include $ROOT/benches/window.ctl
  let final_vc[fault_index] = window_avg
  echo "tuner_faults: fault $&fault_index from vc $&before V, final vc $&window_avg V"
  let fault_index = fault_index + 1
end

* manual mode at the settled vc
alter vauto dc = 0
alter rvcswitch = 1m

* cutoff at the settled vc and at 1% either side
setplot const
let probe_scale = vector(3)
let probe_scale[0] = 1
let probe_scale[1] = 0.99
let probe_scale[2] = 1.01
let probe_f3db = vector(3)
let probe_index = 0
while probe_index < 3
  setplot const
  let probe_vc = const.vc_settled * probe_scale[probe_index]
  alter vvc dc = probe_vc
  ac dec 100 1k 100meg
  let probe_gain = db(v(outp) - v(outn))
  let probe_drop = probe_gain - probe_gain[0] + 3
  let probe_meas = -1
  meas ac probe_meas when probe_drop=0 fall=1 > /dev/null

  * A failed meas keeps the value it had, so test for the sentinel and stop.
  if probe_meas <= 0
    echo "tuner_faults: no -3 dB point between 1 kHz and 100 MHz at vc $&probe_vc V, run stopped"
    quit 1
  end
  let probe_f3db[probe_index] = probe_meas
  echo "tuner_faults: vc $&probe_vc V, -3 dB at $&probe_meas Hz"
  let probe_index = probe_index + 1
end

* cutoff per vc, in percent of each, from the two probes 1% either side
setplot const
let const.f3db_vc_slope = ln(probe_f3db[2] / probe_f3db[1]) / ln(1.01 / 0.99)
if const.f3db_vc_slope <= 0
  echo "tuner_faults: the cutoff does not rise with vc at the settled vc, run stopped"
  quit 1
end

* recovery of the cutoff to 1% of its final value, read on vc through the slope
setplot $fault_plot
let fault_index = 0
while fault_index < fault_count
  let settle_wave = v(vc)
  let settle_from = fault_end[fault_index]
  let settle_to = window_stop[fault_index]
  let settle_final = final_vc[fault_index]
  let settle_band = 0.01 / const.f3db_vc_slope
  .include $ROOT/benches/settle.ctl
  let recover_us[fault_index] = settle_time * 1e6
  let fault_index = fault_index + 1
end

* report
setplot const
let clock_hold_pct = hold_pct[0]
let clock_recover_us = recover_us[0]
let auto_hold_pct = hold_pct[1]
let auto_recover_us = recover_us[1]
let reset_hold_pct = hold_pct[2]
let reset_recover_us = recover_us[2]
echo "vc_v = $&vc_settled"
echo "clock_hold_pct = $&clock_hold_pct"
echo "clock_recover_us = $&clock_recover_us"
echo "auto_hold_pct = $&auto_hold_pct"
echo "auto_recover_us = $&auto_recover_us"
echo "reset_hold_pct = $&reset_hold_pct"
echo "reset_recover_us = $&reset_recover_us"
echo "f3db_vc_slope = $&f3db_vc_slope"
.endc

.end
