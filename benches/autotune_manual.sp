Baycif automatic tuning testbench, manual mode at the settled vc

* Run by benches/autotune.py, which writes the vc to set into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/autotune_vc.spice
.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

vsupply supply 0 dc {vdd}
vvc vcset 0 dc {vc_set}
cvc vc 0 10p
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1

* supply power without the tuner, through the 1 Ohm of the surroundings
op
let manual_mw = v(supply) * (v(supply) - v(vdd)) * 1e3
echo "manual_mw = $&manual_mw"

* -3 dB frequency and the transimpedance at 1 kHz
ac dec 100 1k 100meg
let gain = db(v(outp) - v(outn))
let drop = gain - gain[0] + 3
let f3db = -1
meas ac f3db when drop=0 fall=1 > /dev/null
if f3db <= 0
  echo "autotune_manual: no -3 dB point between 1 kHz and 100 MHz, run stopped"
  quit 1
end
let zdc = mag(v(outp)[0] - v(outn)[0])
echo "f3db = $&f3db"
echo "zdc = $&zdc"
quit
.endc
.end
