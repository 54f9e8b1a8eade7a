Baycif tuner model testbench, the switched and summing nodes at the lock

* Run by benches/tuner_model.py, which writes the resistor that stands for each switched capacitor
* and f_sw into the run folder. The tuner runs in auto mode with its phases stopped and each
* switched capacitor replaced by that resistor, so that its loop settles at DC where the master
* draws the resistor's current and the loop amplifier is balanced. The missing-clock capacitors
* are held empty, as the phases would keep them. The deck reaches the tuner's nets by their
* hierarchical names, which the script checks.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/tuner_model_nodes.spice

* supply and bias, vc from the tuner
vsupply vdd 0 dc {vdd}
xbias vdd 0 vc nbias pbias vcm bias

* tuner in auto mode, phases stopped
vph1 ph1 0 dc 0
vph2 ph2 0 dc 0
vhold hold 0 dc 0
vrst rst_n 0 dc {vdd}
vauto auto 0 dc {vdd}
xtuner vdd 0 vcm nbias pbias ph1 ph2 hold rst_n auto vc missing tuner
vmiss1 xtuner.miss1_cap 0 dc 0
vmiss2 xtuner.miss2_cap 0 dc 0

* each switched capacitor as its resistor from the reservoir to the summing node
rlocka xtuner.ra xtuner.suma {switched_ohm} noisy=0
rlockb xtuner.rb xtuner.sumb {switched_ohm} noisy=0

* DC paths for the nodes that the open switches leave floating
* Each C_s sees 100 MOhm, above 20 kOhm times its impedance at f_sw.
rdcga xtuner.ga xtuner.ra 1meg noisy=0
rdcgb xtuner.gb xtuner.rb 1meg noisy=0
rdccsa xtuner.csa xtuner.ra 100meg noisy=0
rdccsb xtuner.csb xtuner.rb 100meg noisy=0

* probe currents, the summing nodes in differential mode
isuma 0 xtuner.suma dc 0 ac 1
isumb 0 xtuner.sumb dc 0 ac 1 180
icsa 0 xtuner.csa dc 0 ac 0
icsb 0 xtuner.csb dc 0 ac 0

.control
set num_threads=1
.include $SIGNOFF_DIR/tuner_model_nodes.ctl

* the lock on the resistors
op
let lock = v(vc)
let run = v(xtuner.run)
let balance = v(xtuner.suma) - v(xtuner.sumb)
let drain_a = v(xtuner.da) - v(vcm)
let drain_b = v(xtuner.db) - v(vcm)
set lock = "$&lock"
set run = "$&run"
set balance = "$&balance"
set drains = "$&drain_a $&drain_b"

* capacitance of each node at f_sw
ac lin 1 $&switch_hz $&switch_hz
let summing = imag(2 / (v(xtuner.suma) - v(xtuner.sumb))) / (2 * pi * frequency)
set summing = "$&summing"
alter isuma ac = 0
alter isumb ac = 0
alter icsa ac = 1
alter icsb ac = 1
ac lin 1 $&switch_hz $&switch_hz
let switched_a = imag(1 / v(xtuner.csa)) / (2 * pi * frequency)
let switched_b = imag(1 / v(xtuner.csb)) / (2 * pi * frequency)
echo "tuner_model_nodes: vc $lock run $run balance $balance drains $drains summing $summing switched $&switched_a $&switched_b"
quit
.endc
.end
