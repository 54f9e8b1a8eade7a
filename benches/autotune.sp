Baycif automatic tuning bench

* Run by benches/autotune.py, which writes clkgen's compiled model into the run folder.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/clkgen_model.spice
.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/clkgen_bridges.spice

.param tclk = {1/19.2e6}
.param release = 6u
.param tones = 131u

* supply from zero, and reset released after it
vsupply supply 0 dc {vdd} pwl(0 0 5u {vdd})
vrst rst_drive 0 dc 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_drive rst_n 500

* reference clock of 19.2 MHz, 1 ns edges
vclk clk 0 dc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})

* auto mode, tied to the supply
vauto auto_drive 0 dc {vdd} pwl(0 0 5u {vdd})
rauto auto_drive auto 500

* The vc pin is left open, as a user leaves it in auto mode, and only its load is connected.
cvc vc 0 10p
rvcopen vcset 0 1e12

* mixer, the two tones of the tran bench once the tuner has settled
imix inn inp dc 0 ac 1 sin(0 10u 500k {tones})
imixhf inn inp dc 0 ac 0 sin(0 10u 10meg {tones})

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1

* Keep the default truncation tolerance, which ngspice lowers to 1 in a circuit with XSPICE devices.
set xtrtol=7
save v(vc) v(supply) v(vdd) v(rst_n) v(ready) v(outp) v(outn)

* power up, release reset and let clkgen and the tuner settle
* The maximum step is one phase, and the edges set their own breakpoints.
echo "autotune: running 140 us in auto mode from power-up, clkgen in Icarus"
tran 10n 140u 0 52n

* outputs at every time point, for the tones
set wr_singlescale
set wr_vecnames
wrdata autotune_out.txt v(outp) v(outn)

* waves on a 10 ns grid for the figures and the datasheet's plot
let supply_power = v(supply) * (v(supply) - v(vdd))
linearize v(vc) v(ready) v(rst_n) supply_power
wrdata autotune_vc.txt v(vc) v(ready) v(rst_n) supply_power
quit
.endc

.end
