* Loop testbench circuit

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing
+ g1p g1n m1o m1i a2p a2n g2p g2n m2o m2i a3p a3n g3p g3n m3o m3i baycif_loops

* Every probe source has its + node on the receiving side (gate or cmc input),
* and every injection source drives the amplifier side.

* internal-loop probes, matched in both halves
* The integrating nodes of integrator 1 are the filter inputs.
vint1p g1p inp dc 0 ac 0
vint1n g1n inn dc 0 ac 0
iint1p 0 inp dc 0 ac 0
iint1n 0 inn dc 0 ac 0
vint2p g2p a2p dc 0 ac 0
vint2n g2n a2n dc 0 ac 0
iint2p 0 a2p dc 0 ac 0
iint2n 0 a2n dc 0 ac 0
vint3p g3p a3p dc 0 ac 0
vint3n g3n a3n dc 0 ac 0
iint3p 0 a3p dc 0 ac 0
iint3n 0 a3n dc 0 ac 0

* CMFB probes
vcm1 m1i m1o dc 0 ac 0
icm1 0 m1o dc 0 ac 0
vcm2 m2i m2o dc 0 ac 0
icm2 0 m2o dc 0 ac 0
vcm3 m3i m3o dc 0 ac 0
icm3 0 m3o dc 0 ac 0

* CMFB holds, for the core's own common-mode loop
* Each capacitor is raised to 1 F while the core's loop is broken in common mode, so that the CMFB
* output stays at its operating point and only the core's own loop is measured.
chold1 m1i 0 1e-18
chold2 m2i 0 1e-18
chold3 m3i 0 1e-18
