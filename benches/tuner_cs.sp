Baycif tuner testbench, the switched capacitor

* Run by benches/tuner.py, which writes the MIM devices of one switched capacitor into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/tuner_cs.spice

xcs csa 0 tuner_cs
icharge 0 csa dc 0 ac 1
rleak csa 0 1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
let cs_pf = 1e12 / (2 * 3.14159265 * 1e6 * abs(v(csa)))
echo "cs_pf = $&cs_pf"
quit
.endc
.end
