Baycif integrator block bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice
.include $ROOT/benches/integrator_blocks.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

* whole filter, which finds vc for the blocks
xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

* blocks, with their own supply and vc resistors
rsupply_b supply vddb 1 noisy=0
rvc_b vcset vcb 10k noisy=0
xblocks vddb 0 vcb b1p b1n b2p b2n b3p b3n k11p k11n k23p k23n k33p k33n l1p l1n l3p l3n
+ integrator_blocks

* differential drives into the integrating nodes, one at a time
idrive1 d1n d1p dc 0 ac 0
vin1p d1p b1p dc 0
vin1n d1n b1n dc 0
idrive2 d2n d2p dc 0 ac 0
vin2p d2p b2p dc 0
vin2n d2n b2n dc 0
idrive3 d3n d3p dc 0 ac 0
vin3p d3p b3p dc 0
vin3n d3n b3n dc 0

* probes between the opened copies and their loads
vk11p k11p l1p dc 0
vk11n k11n l1n dc 0
vk23p k23p l3n dc 0
vk23n k23n l3p dc 0
vk33p k33p l3p dc 0
vk33n k33n l3n dc 0

* slow differential servos that hold the DC point of each integrator under test
* Each servo corners at 0.01 Hz and is probed, so that its current counts as an input current
* and the gain read at 1 kHz is the integrator's alone.
eservo1 sense1 0 b1p b1n 1
rservo1 sense1 hold1 1meg noisy=0
cservo1 hold1 0 16u
vservo1p b1p servo1p dc 0
vservo1n b1n servo1n dc 0
gservo1 servo1p servo1n hold1 0 2u
eservo2 sense2 0 b2p b2n 1
rservo2 sense2 hold2 1meg noisy=0
cservo2 hold2 0 16u
vservo2p b2p servo2p dc 0
vservo2n b2n servo2n dc 0
gservo2 servo2p servo2n hold2 0 2u
eservo3 sense3 0 b3p b3n 1
rservo3 sense3 hold3 1meg noisy=0
cservo3 hold3 0 16u
vservo3p b3p servo3p dc 0
vservo3n b3n servo3n dc 0
gservo3 servo3p servo3n hold3 0 2u

.control
set num_threads=1
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl
echo "integrator: blocks at the tuned vc $&tuned_vc V"
alter imix acmag=0

* check the held DC point of the integrators under test
save v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n)
op
let offset1 = v(b1p) - v(b1n)
let offset2 = v(b2p) - v(b2n)
let offset3 = v(b3p) - v(b3n)
let level2 = (v(b2p) + v(b2n)) / 2
echo "integrator: node offsets $&offset1, $&offset2, $&offset3 V, integrator 2 common mode $&level2 V"
if abs(offset1) > 0.01 | abs(offset2) > 0.01 | abs(offset3) > 0.01
  echo "integrator: an integrator under test is not at its DC point, run stopped"
  quit 1
end

* drive each integrator in turn and probe its opened copy
set wr_singlescale
set wr_vecnames
save i(vin1p) i(vin1n) i(vservo1p) i(vservo1n) i(vk11p) i(vk11n)
+ i(vin2p) i(vin2n) i(vservo2p) i(vservo2n) i(vk23p) i(vk23n)
+ i(vin3p) i(vin3n) i(vservo3p) i(vservo3n) i(vk33p) i(vk33n)
foreach k 1 2 3
  alter idrive{$k} acmag=1
  ac dec 100 100 100meg
  alter idrive{$k} acmag=0
  if $k = 1
    wrdata integrator_int1.txt i(vin1p) i(vin1n) i(vservo1p) i(vservo1n) i(vk11p) i(vk11n)
  end
  if $k = 2
    wrdata integrator_int2.txt i(vin2p) i(vin2n) i(vservo2p) i(vservo2n) i(vk23p) i(vk23n)
  end
  if $k = 3
    wrdata integrator_int3.txt i(vin3p) i(vin3n) i(vservo3p) i(vservo3n) i(vk33p) i(vk33n)
  end
  echo "integrator: integrator $k driven"
end
.endc

.end
