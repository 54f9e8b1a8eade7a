Bias start-up testbench

.param ramp=10u

* Ramp the supply through 1 Ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* Drive vc through 10 kOhm
vcontrol control 0 0.9
rcontrol control vc 10k

xbias vdd 0 vc nbias pbias vcm bias

* Load nbias with eight unit copies
xload_n1 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n2 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n3 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n4 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n5 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n6 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n7 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n8 sink_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink_n sink_n 0 {vdd/2}

* Load pbias with eight unit copies
xload_p1 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p2 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p3 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p4 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p5 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p6 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p7 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p8 sink_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsink_p sink_p 0 {vdd/2}

* Load vcm with amplifier gates
xload_cm1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_cm2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_cm3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_cm4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_cm5 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_cm6 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vdd) v(nbias) v(pbias) v(vcm) i(vsupply) i(vsink_n) i(vsink_p)

* Define the window and ramps
let nominal = 5e-6
let window = 0.05
let never = 1000
let ramp_fast = 10e-6
let ramp_slow = 1e-3

* Run the fast ramp
tran 20n 100u
let unit = -i(vsink_n)/8
let points = length(unit)
let final = unit[points - 1]
let outside = abs(unit - final) gt window*final
let last = vecmax(outside*vector(points))
let settle_fast = never
if (final gt 0.5*nominal) and (final lt 2*nominal) and (last lt points - 1)
  let settle_fast = (time[last + 1] - ramp_fast)*1e6
end
if settle_fast lt 0
  let settle_fast = 0
end
let final_fast = final

* Run the slow ramp
* The fast results stay in plot tran1, so they are read from there.
alterparam ramp=1m
reset
tran 0.5u 1.3m
let unit = -i(vsink_n)/8
let points = length(unit)
let final = unit[points - 1]
let outside = abs(unit - final) gt window*final
let last = vecmax(outside*vector(points))
let settle_slow = never
if (final gt 0.5*nominal) and (final lt 2*nominal) and (last lt points - 1)
  let settle_slow = (time[last + 1] - ramp_slow)*1e6
end
if settle_slow lt 0
  let settle_slow = 0
end

* Report the worse ramp
let settle_fast = tran1.settle_fast
let settle = settle_slow
if settle_fast gt settle_slow
  let settle = settle_fast
end
let iref = final*1e6
let iref_fast = tran1.final_fast*1e6
let unit_p = i(vsink_p)[points - 1]/8*1e6
let supply = (-i(vsupply)[points - 1] - i(vsink_p)[points - 1])*1e6
let nbias_end = v(nbias)[points - 1]
let pbias_end = v(pbias)[points - 1]
let vsg_end = v(vdd)[points - 1] - pbias_end
let vcm_end = v(vcm)[points - 1]
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"
echo "iref_ua = $&iref"
echo "iref_fast_ua = $&iref_fast"
echo "ipunit_ua = $&unit_p"
echo "idd_ua = $&supply"
echo "nbias_v = $&nbias_end"
echo "pbias_v = $&pbias_end"
echo "vsg_pbias_v = $&vsg_end"
echo "vcm_v = $&vcm_end"

* Print the operating point
echo
echo "operating point at the end of the slow ramp"
echo "  NMOS unit current   $&iref uA"
echo "  PMOS unit current   $&unit_p uA"
echo "  bias supply current $&supply uA"
echo "  nbias               $&nbias_end V"
echo "  pbias               $&pbias_end V (VSG $&vsg_end V)"
echo "  vcm                 $&vcm_end V"
.endc

.end
