Baycif cutoff in manual mode at a set vc

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* vc from the parameter manual_vc, which the run must set
.csparam manual_vc = {manual_vc}

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc {manual_vc}

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(outp) v(outn)

* cutoff at the set vc
echo "manual_cutoff: AC in manual mode at vc $&manual_vc V"
ac dec 100 1k 100meg
let gain = db(v(outp) - v(outn))
let drop = gain - gain[0] + 3
let f3db = -1
meas ac f3db when drop=0 fall=1 > /dev/null

* A failed meas keeps the value it had, so test for the sentinel and stop.
if f3db <= 0
  echo "manual_cutoff: no -3 dB point between 1 kHz and 100 MHz, run stopped"
  quit 1
end

* report
let vc_v = manual_vc
let f3db_mhz = f3db / 1e6
echo "vc_v = $&vc_v"
echo "f3db_mhz = $&f3db_mhz"
.endc

.end
