* Baycif tuner loop, broken at vc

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

xtuner vdd 0 vcm nbias pbias ph1 ph2 hold rst_n auto vc 0 vc_out tuner_open
cload vc_out 0 {cload}

* vc held at the settled value, with the AC drive of the broken loop
vdrive vc 0 dc {vc_set} ac 1
