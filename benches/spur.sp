Baycif reference spur bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* clock of 19.2 MHz divided by four
.param tclk = {1/19.2e6}
.param tcycle = {4*tclk}
.param release = 2u

* supply
vsupply supply 0 dc {vdd}

* The vc pin is left open, as a user leaves it in auto mode, and only its load is connected.
cvc vc 0 10p

* auto mode, with reset and hold as the logic drives them
vauto autodrive 0 dc {vdd}
vrst rstdrive 0 dc 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
vhold holddrive 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rauto autodrive auto 500
rrst rstdrive rst_n 500
rhold holddrive hold 500

* phases from the end of reset, each high for one clock period
vph1 ph1drive 0 dc 0 pulse(0 {vdd} {release} 1n 1n {tclk - 1n} {tcycle})
vph2 ph2drive 0 dc 0 pulse(0 {vdd} {release + 2*tclk} 1n 1n {tclk - 1n} {tcycle})
rph1 ph1drive ph1 500
rph2 ph2drive ph2 500

* mixer, 20 uA peak at 500 kHz
* The tone runs from the start, so that the filter's own transient has died out long before the
* tuner settles.
imix inn inp dc 0 sin(0 20u 500k)

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vc) v(outp) v(outn)

* The post script reads 20 us from 62 us, 60 us after the end of reset. The maximum step gives the
* highest tone, 5.3 MHz, more than 20 points a period.
echo "spur: running 82 us in auto mode from reset with 20 uA peak at 500 kHz"
tran 8n 82u 0 8n
wrdata spur_out.txt v(vc) v(outp) v(outn)
.endc

.end
