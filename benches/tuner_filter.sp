Baycif tuner testbench, the filter at the tuner's vc

* Run by benches/tuner.py, which writes the vc to set and the sweeps to make into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/tuner_vc.spice
.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* sweeps to make, 1 or 0 each
.csparam load_sweep={load_sweep}
.csparam cutoff_sweep={cutoff_sweep}
.csparam transfer_sweeps={transfer_sweeps}

* supply and control voltage, manual mode
vsupply supply 0 dc {vdd}
vvc vcset 0 dc {vc_set} ac 0

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(outp) v(outn) v(vc) i(vvc)

* load on the vc pin, seen through the 10 kOhm of the surroundings
if load_sweep
  alter imix ac = 0
  alter vvc ac = 1
  ac lin 1 10k 10k
  let load_pf = -imag(i(vvc)) / (2 * 3.14159265 * 10e3) * 1e12
  echo "load_pf = $&load_pf"
end

* -3 dB frequency
if cutoff_sweep
  alter imix ac = 1
  alter vvc ac = 0
  ac dec 100 1k 100meg
  let gain = db(v(outp) - v(outn))
  let drop = gain - gain[0] + 3
  let f3db = -1
  meas ac f3db when drop=0 fall=1 > /dev/null
  if f3db <= 0
    echo "tuner_filter: no -3 dB point between 1 kHz and 100 MHz, run stopped"
    quit 1
  end
  echo "f3db = $&f3db"
end

* transimpedance from the cutoff sweep, and the transfer from vc to the output for the tuner's noise
* The transfer sweep stops on a whole decade past the 3 MHz end of the noise sweep. ngspice spreads
* a decade sweep to end on its stop, so a stop between decades would move every point.
if transfer_sweeps
  if cutoff_sweep = 0
    echo "tuner_filter: the transfers need the cutoff sweep, run stopped"
    quit 1
  end
  set wr_singlescale
  set wr_vecnames
  let zin = v(outp) - v(outn)
  wrdata tuner_z.txt zin
  alter imix ac = 0
  alter vvc ac = 1
  ac dec 100 1k 10meg
  let hvc = (v(outp) - v(outn)) / v(vc)
  wrdata tuner_hvc.txt hvc
end
quit
.endc
.end
