Baycif tuner block testbench

* Run by benches/tuner.py, which writes the filter's vc load into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/tuner_load.spice

* supplies, the tuner on its own
vsupply vdd 0 dc {vdd}
vtuner vdd_tuner 0 dc {vdd}

* bias and the filter's load on vc
xbias vdd 0 vc nbias pbias vcm bias
cload vc 0 {cload}

* phases, 19.2 MHz divided by four, 1 ns edges through 500 Ohm
vph1 ph1_source 0 pulse(0 {vdd} 10n 1n 1n 51.083n 208.333n)
vph2 ph2_source 0 pulse(0 {vdd} 114.167n 1n 1n 51.083n 208.333n)
rph1 ph1_source ph1 500
rph2 ph2_source ph2 500

* reset released at 2 us, auto mode
vrst rst_source 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_source rst_n 500
vhold hold 0 dc 0
vauto auto 0 dc {vdd}

xtuner vdd_tuner 0 vcm nbias pbias ph1 ph2 hold rst_n auto vc missing tuner

.control
set num_threads=1
save v(vc) i(vtuner) v(xtuner.csa) v(xtuner.csb) v(xtuner.ga) v(xtuner.gb) v(xtuner.suma) v(xtuner.sumb)
tran 10n 90u 0 5n

* vc for the settling figures, on a 10 ns grid
linearize v(vc)
set wr_singlescale
set wr_vecnames
wrdata tuner_vc.txt v(vc)
setplot tran1

* tuner supply over the last 10 us
meas tran tuner_current avg i(vtuner) from=80u to=90u > /dev/null
echo "tuner_current = $&tuner_current"

* switched capacitor against the master's gate at the end of phase 1, and against the summing node
* at the end of phase 2, in the last whole cycle
* ph1 opens at 62.6 ns and ph2 at 166.8 ns into each 208.3 ns cycle.
let cycle = 430
let t_ph1 = 10n + cycle * 208.333n + 51.5n
let t_ph2 = 114.167n + cycle * 208.333n + 51.5n
meas tran csa_ph1 find v(xtuner.csa) at=$&t_ph1 > /dev/null
meas tran ga_ph1 find v(xtuner.ga) at=$&t_ph1 > /dev/null
meas tran csb_ph1 find v(xtuner.csb) at=$&t_ph1 > /dev/null
meas tran gb_ph1 find v(xtuner.gb) at=$&t_ph1 > /dev/null
meas tran csa_ph2 find v(xtuner.csa) at=$&t_ph2 > /dev/null
meas tran suma_ph2 find v(xtuner.suma) at=$&t_ph2 > /dev/null
meas tran csb_ph2 find v(xtuner.csb) at=$&t_ph2 > /dev/null
meas tran sumb_ph2 find v(xtuner.sumb) at=$&t_ph2 > /dev/null
echo "csa_ph1 = $&csa_ph1"
echo "ga_ph1 = $&ga_ph1"
echo "csb_ph1 = $&csb_ph1"
echo "gb_ph1 = $&gb_ph1"
echo "csa_ph2 = $&csa_ph2"
echo "suma_ph2 = $&suma_ph2"
echo "csb_ph2 = $&csb_ph2"
echo "sumb_ph2 = $&sumb_ph2"
quit
.endc
.end
