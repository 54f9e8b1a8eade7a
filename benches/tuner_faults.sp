Baycif tuner faults of use testbench

* Run by benches/tuner_faults.py, which writes the filter's vc load, the fault instants and clkgen's
* compiled model into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/tuner_load.spice
.include $SIGNOFF_DIR/tuner_faults.spice
.include $SIGNOFF_DIR/clkgen_model.spice
.include $ROOT/benches/clkgen_bridges.spice

* supply, bias and the filter's load on vc with the pin's own 10 pF
vsupply vdd 0 dc {vdd}
xbias vdd 0 vc nbias pbias vcm bias
cload vc 0 {cload}
cpin vc 0 10p

* reference clock of 19.2 MHz, 1 ns edges, stopped while clock_enable is low
vclk clk_source 0 dc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
vclock clock_enable 0 dc 1 pwl(0 1 {clock_stop} 1 {clock_stop + 1n} 0 {clock_start} 0 {clock_start + 1n} 1)
bclk clk 0 v = v(clk_source) * v(clock_enable)

* auto off and on, and a reset after the power-up one
vauto auto_drive 0 dc {vdd} pwl(0 {vdd} {auto_off} {vdd} {auto_off + 1n} 0 {auto_on} 0 {auto_on + 1n} {vdd})
vrst rst_drive 0 dc 0 pwl(0 0 {release} 0 {release + 1n} {vdd}
+ {reset_on} {vdd} {reset_on + 1n} 0 {reset_off} 0 {reset_off + 1n} {vdd})
rauto auto_drive auto 500
rrst rst_drive rst_n 500

xtuner vdd 0 vcm nbias pbias ph1 ph2 hold rst_n auto vc missing tuner

.control
set num_threads=1

* Keep the default truncation tolerance, which ngspice lowers to 1 in a circuit with XSPICE devices.
set xtrtol=7
save v(vc) v(ready) v(missing) v(ph1) v(ph2)

* The maximum step is one phase, and the edges set their own breakpoints.
echo "tuner_faults: running $&run_time s with the clock stopped, auto off and on, and a reset"
tran 10n $&run_time 0 52n

* waves on a 10 ns grid for the figures
linearize v(vc) v(ready) v(missing)
set wr_singlescale
set wr_vecnames
wrdata tuner_faults.txt v(vc) v(ready) v(missing)
quit
.endc
.end
