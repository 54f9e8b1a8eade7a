Baycif loop stability testbench at the highest control voltage

.include $ROOT/benches/loops_circuit.spice

.control
set num_threads=1
alter vvc dc = 1.4
echo "loops: vc set to 1.4 V, breaking each loop in turn"
.include $ROOT/benches/loops.ctl
.endc

.end
