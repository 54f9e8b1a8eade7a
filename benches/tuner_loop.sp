Baycif tuner loop testbench, broken at vc

* Run by benches/tuner.py to find the resistor that sets the switched capacitor's lock.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/tuner_loop_circuit.spice

.control
set num_threads=1
op
let vc_out_op = v(vc_out)
echo "vc_out_op = $&vc_out_op"

ac dec 20 100 100meg
let loop = -v(vc_out) / v(vc)
set wr_singlescale
set wr_vecnames
wrdata tuner_loop.txt loop

noise v(vc_out) vdrive dec 20 1k 3meg
setplot noise1
wrdata tuner_noise.txt onoise_spectrum
quit
.endc
.end
