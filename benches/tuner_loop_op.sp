Baycif tuner loop testbench, operating point

* Run by benches/tuner.py to find the resistor that balances the loop amplifier at the settled vc.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/tuner_loop_circuit.spice

.control
set num_threads=1
op
let vc_out_op = v(vc_out)
echo "vc_out_op = $&vc_out_op"
quit
.endc
.end
