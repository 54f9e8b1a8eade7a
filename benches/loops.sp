Baycif loop stability bench

.include $ROOT/benches/loops_circuit.spice

.control
set num_threads=1
.include $ROOT/benches/tune.ctl
echo "loops: tuned at vc $&tuned_vc V, breaking each loop in turn"
.include $ROOT/benches/loops.ctl
.endc

.end
