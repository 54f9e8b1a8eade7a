Baycif automatic tuning bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* clock of 19.2 MHz divided by four
.param tclk = {1/19.2e6}
.param tcycle = {4*tclk}
.param release = 2u

* supply
vsupply supply 0 dc {vdd}

* The tuner drives vc in auto mode, so the manual source stays behind an open switch until the AC runs.
vvc vcdrive 0 dc 1.0
rvcswitch vcdrive vcset 1e12
cvc vc 0 10p

* mode, reset and hold as the logic drives them
vauto autodrive 0 dc {vdd}
vrst rstdrive 0 dc 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
vhold holddrive 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rauto autodrive auto 500
rrst rstdrive rst_n 500
rhold holddrive hold 500

* phases from the end of reset, each high for one clock period
vph1 ph1drive 0 dc 0 pulse(0 {vdd} {release} 1n 1n {tclk - 1n} {tcycle})
vph2 ph2drive 0 dc 0 pulse(0 {vdd} {release + 2*tclk} 1n 1n {tclk - 1n} {tcycle})
rph1 ph1drive ph1 500
rph2 ph2drive ph2 500

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(vc) v(supply) v(vdd) v(rst_n) v(outp) v(outn)

* Keep the figures in the const plot, which every later analysis can read.
setplot const
let run_time = 150e-6
let target = 2.1e6
let vc_settled = 0
let settle_us = 0
let settle_cutoff_us = 0
let limit_cycle_pct = 0
let power_mw = 0
let tuner_power_mw = 0
let tuner_current_ua = 0

* settle from reset in auto mode
* The maximum step is one phase, and the edges set their own breakpoints.
echo "autotune: running $&run_time s in auto mode from reset"
tran 10n $&run_time 0 52n
set auto_plot = $curplot

* vc on the 10 ns grid of the run, for the datasheet's plot
linearize v(vc)
set wr_singlescale
set wr_vecnames
wrdata autotune_vc.txt v(vc)
setplot $auto_plot
let run_end = time[length(time) - 1]

* end of reset, read from its drive
let half_supply = vecmax(v(supply)) / 2
let release_time = -1
meas tran release_time when v(rst_n)=$&half_supply rise=1 > /dev/null
if release_time < 0
  echo "autotune: the end of reset was not found, run stopped"
  quit 1
end

* settled vc
let window_wave = v(vc)
let window_from = run_end - 10e-6
let window_to = run_end
.include $ROOT/benches/window.ctl
let const.vc_settled = window_avg
echo "autotune: settled vc $&window_avg V, from $&window_min V to $&window_max V over the last 10 us"

* settling to 1% after reset
let settle_wave = v(vc)
let settle_from = release_time
let settle_to = run_end
let settle_final = const.vc_settled
let settle_band = 0.01
.include $ROOT/benches/settle.ctl
let const.settle_us = settle_time * 1e6

* limit cycle, the spread of 2 us averages over the last 40 us
let cycle_high = -1000
let cycle_low = 1000
let cycle_index = 0
while cycle_index < 20
  let window_from = run_end - 40e-6 + 2e-6 * cycle_index
  let window_to = window_from + 2e-6
  .include $ROOT/benches/window.ctl
  if window_avg > cycle_high
    let cycle_high = window_avg
  end
  if window_avg < cycle_low
    let cycle_low = window_avg
  end
  let cycle_index = cycle_index + 1
end
let const.limit_cycle_pct = (cycle_high - cycle_low) / const.vc_settled * 100

* supply power over the last 10 us, through the 1 Ohm of the surroundings
let window_wave = v(supply) * (v(supply) - v(vdd))
let window_from = run_end - 10e-6
let window_to = run_end
.include $ROOT/benches/window.ctl
let const.power_mw = window_avg * 1e3

* manual mode at the settled vc, phases stopped
alter vauto dc = 0
alter @vph1[pulse] = [ 0 0 0 1n 1n 51n 208n ]
alter @vph2[pulse] = [ 0 0 0 1n 1n 51n 208n ]
alter vvc dc = const.vc_settled
alter rvcswitch = 1m

* The tuner shares the filter's supply, so its share is the power that manual mode saves.
echo "autotune: running 10 us in manual mode at the settled vc, phases stopped"
tran 10n 10u 0 52n
let window_wave = v(supply) * (v(supply) - v(vdd))
let window_from = 5e-6
let window_to = 10e-6
.include $ROOT/benches/window.ctl
let manual_mw = window_avg * 1e3
let const.tuner_power_mw = const.power_mw - manual_mw
let const.tuner_current_ua = const.tuner_power_mw / vecmax(v(supply)) * 1e3
echo "autotune: manual mode draws $&manual_mw mW"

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
    echo "autotune: no -3 dB point between 1 kHz and 100 MHz at vc $&probe_vc V, run stopped"
    quit 1
  end
  let probe_f3db[probe_index] = probe_meas
  echo "autotune: vc $&probe_vc V, -3 dB at $&probe_meas Hz"
  let probe_index = probe_index + 1
end

* cutoff per vc, in percent of each, from the two probes 1% either side
setplot const
let f3db_vc_slope = ln(probe_f3db[2] / probe_f3db[1]) / ln(1.01 / 0.99)
if f3db_vc_slope <= 0
  echo "autotune: the cutoff does not rise with vc at the settled vc, run stopped"
  quit 1
end

* settling of the cutoff to 1%, read on vc through the slope
setplot $auto_plot
let settle_wave = v(vc)
let settle_from = release_time
let settle_to = run_end
let settle_final = const.vc_settled
let settle_band = 0.01 / const.f3db_vc_slope
.include $ROOT/benches/settle.ctl
let const.settle_cutoff_us = settle_time * 1e6

* report
setplot const
let vc_v = vc_settled
let f3db_mhz = probe_f3db[0] / 1e6
let f3db_err_pct = abs(probe_f3db[0] / target - 1) * 100
echo "vc_v = $&vc_v"
echo "settle_us = $&settle_us"
echo "settle_cutoff_us = $&settle_cutoff_us"
echo "limit_cycle_pct = $&limit_cycle_pct"
echo "power_mw = $&power_mw"
echo "tuner_power_mw = $&tuner_power_mw"
echo "tuner_current_ua = $&tuner_current_ua"
echo "f3db_mhz = $&f3db_mhz"
echo "f3db_err_pct = $&f3db_err_pct"
echo "f3db_vc_slope = $&f3db_vc_slope"
.endc

.end
