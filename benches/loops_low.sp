Baycif loop stability testbench at the lowest control voltage

.include $ROOT/benches/loops_circuit.spice

.control
set num_threads=1
alter vvc dc = 0.5
echo "loops: vc set to 0.5 V, breaking each loop in turn"
.include $ROOT/benches/loops.ctl
.endc

.end
