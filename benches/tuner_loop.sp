Baycif tuner loop testbench, broken at vc

* Run by benches/tuner.py, which writes into the run folder the tuner with its output stage cut
* from vc and each switched capacitor replaced by its resistor, with the load and that resistor.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/tuner_open.spice
.include $SIGNOFF_DIR/tuner_loop.spice

* supply and bias on the same vc as the master
vsupply vdd 0 dc {vdd}
xbias vdd 0 vc nbias pbias vcm bias

* phase 1 held closed, so that the master's gates sit on the reservoirs
vph1 ph1 0 dc {vdd}
vph2 ph2 0 dc 0
vhold hold 0 dc 0
vrst rst_n 0 dc {vdd}
vauto auto 0 dc {vdd}

xtuner vdd 0 vcm nbias pbias ph1 ph2 hold rst_n auto vc vc_out tuner_open
cload vc_out 0 {cload}

* loop closed at DC and broken above a millihertz
lbreak vc_out vc 1e6
cbreak vc inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let vc_op = v(vc)
echo "vc_op = $&vc_op"

ac dec 20 100 100meg
let loop = -v(vc_out) / v(vc)
set wr_singlescale
set wr_vecnames
wrdata tuner_loop.txt loop

noise v(vc_out) vinject dec 20 1k 3meg
setplot noise1
wrdata tuner_noise.txt onoise_spectrum
quit
.endc
.end
