Baycif tuner model testbench at the lock

* Run by benches/tuner_model.py, which writes the master, its dV source, the lock's gm and
* integrator blocks without integrator 2's MIM into the run folder. The tuner's parts reach the
* biases inside xfilter, xfull and xbare by their hierarchical names, which the script checks.
* The lock search runs in this deck, so that a mismatch sample's master is the same at the
* search and at the lock.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice
.include $ROOT/benches/integrator_blocks.spice
.include $SIGNOFF_DIR/integrator_blocks_bare.spice
.include $SIGNOFF_DIR/tuner_master.spice
.include $SIGNOFF_DIR/tuner_model_params.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 1.0

* filter and mixer, the filter's own tuner off
imix inn inp dc 0 ac 1
xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

* dV source on the filter's bias, each reservoir loaded by its switched capacitor, which draws the
* master's current at the lock
xdv vdd 0 xfilter.xloops.vcm xfilter.xloops.pbias xfilter.xloops.nbias ra rb vdd tuner_dv
rswitcheda ra xfilter.xloops.vcm {1 / gm_lock}
rswitchedb rb xfilter.xloops.vcm {1 / gm_lock}

* master on the filter's vc, its gates on the reservoirs or at vcm with a small-signal drive in series
ega gda xfilter.xloops.vcm ra xfilter.xloops.vcm 1
egb gdb xfilter.xloops.vcm rb xfilter.xloops.vcm 1
vaca ga gda dc 0 ac 0.5
vacb gb gdb dc 0 ac 0.5 180
vda da xfilter.xloops.vcm dc 0
vdb db xfilter.xloops.vcm dc 0
xmaster vdd 0 vc ga gb da db tuner_master

* blocks, with their own supply and vc resistors
rsupply_b supply vddb 1 noisy=0
rvc_b vcset vcb 10k noisy=0

* integrator blocks with integrator 2's MIM, integrators 1 and 3 on their own loss
xfull vddb 0 vcb f1p f1n f2p f2n f3p f3n f1p f1n fk23p fk23n f3p f3n fl1p fl1n fl3p fl3n
+ integrator_blocks
vfk23p fk23p fl3n dc 0
vfk23n fk23n fl3p dc 0
ifull fdn fdp dc 0 ac 1
vfullp fdp f2p dc 0
vfulln fdn f2n dc 0

* the same without integrator 2's MIM
xbare vddb 0 vcb b1p b1n b2p b2n b3p b3n b1p b1n bk23p bk23n b3p b3n bl1p bl1n bl3p bl3n
+ integrator_blocks_bare
vbk23p bk23p bl3n dc 0
vbk23n bk23n bl3p dc 0
ibare bdn bdp dc 0 ac 1
vbarep bdp b2p dc 0
vbaren bdn b2n dc 0

* the tuner's load on the bias of each
xdvfull vddb 0 xfull.vcm xfull.pbias xfull.nbias rafull rbfull vddb tuner_dv
rswitchedafull rafull xfull.vcm {1 / gm_lock}
rswitchedbfull rbfull xfull.vcm {1 / gm_lock}
xdvbare vddb 0 xbare.vcm xbare.pbias xbare.nbias rabare rbbare vddb tuner_dv
rswitchedabare rabare xbare.vcm {1 / gm_lock}
rswitchedbbare rbbare xbare.vcm {1 / gm_lock}

* slow differential servos that hold integrator 2's DC point in each
* Each corners at 0.01 Hz and is probed, so that its current comes off the drive. They are a hundred
* times stiffer than the integrator bench's, to hold a mismatch sample's offset within 10 mV.
eservof sensef 0 f2p f2n 1
rservof sensef holdf 1meg noisy=0
cservof holdf 0 16u
vservofp f2p servofp dc 0
vservofn f2n servofn dc 0
gservof servofp servofn holdf 0 200u
eservob senseb 0 b2p b2n 1
rservob senseb holdb 1meg noisy=0
cservob holdb 0 16u
vservobp b2p servobp dc 0
vservobn b2n servobn dc 0
gservob servobp servobn holdb 0 200u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $SIGNOFF_DIR/tuner_model_target.ctl

* sweep vc with the master's gates at vcm, then at vcm +- dV, and find where its large-signal
* gm rises through the lock's
* The whole deck is solved at every step, so a coarse sweep over the tuner's range is followed
* by a fine one around its crossing. With its signal the master's drains sit where the tuner's
* steering switches leave them, and without it at vcm.
save v(vc) v(ra) v(rb) i(vda) i(vdb)
alter ega gain=0
alter egb gain=0
dc vvc 0.5 1.4 0.05
let signal_zero = (i(vdb) - i(vda)) / 2
alter ega gain=1
alter egb gain=1
alter vda dc = $&drain_a
alter vdb dc = $&drain_b
dc vvc 0.5 1.4 0.05
let gm_large = ((i(vdb) - i(vda)) / 2 - dc1.signal_zero) / ((v(ra) - v(rb)) / 2)
let gm_low = gm_large[0]
let gm_high = vecmax(gm_large)
if gm_low >= gm_target | gm_high < gm_target
  echo "error: the master's gm runs $&gm_low to $&gm_high S over vc = 0.5 to 1.4 V, never the lock's $&gm_target S"
  quit 1
end
let coarse_vc = -1
meas dc coarse_vc find v(vc) when gm_large=gm_target rise=1
if coarse_vc < 0
  echo "error: the coarse lock search failed"
  quit 1
end
let fine_low = coarse_vc - 0.01
let fine_high = coarse_vc + 0.01
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"

alter ega gain=0
alter egb gain=0
alter vda dc = 0
alter vdb dc = 0
dc vvc $fine_low $fine_high 0.0025
wrdata tuner_model_sweep_zero.txt v(vc) v(ra) v(rb) i(vda) i(vdb)
let signal_zero = (i(vdb) - i(vda)) / 2
alter ega gain=1
alter egb gain=1
alter vda dc = $&drain_a
alter vdb dc = $&drain_b
dc vvc $fine_low $fine_high 0.0025
wrdata tuner_model_sweep_dv.txt v(vc) v(ra) v(rb) i(vda) i(vdb)
let gm_large = ((i(vdb) - i(vda)) / 2 - dc3.signal_zero) / ((v(ra) - v(rb)) / 2)
let lock_vc = -1
meas dc lock_vc find v(vc) when gm_large=gm_target rise=1
if lock_vc < 0
  echo "error: no lock within 10 mV of the coarse one"
  quit 1
end
alter vvc dc = $&lock_vc
echo "tuner_model: lock at vc $&lock_vc V"

* master at vcm +- dV
save v(vc) v(ra) v(rb) v(xfilter.xloops.vcm) i(vda) i(vdb) v(f2p) v(f2n) v(b2p) v(b2n)
op
wrdata tuner_model_large.txt v(vc) v(ra) v(rb) v(xfilter.xloops.vcm) i(vda) i(vdb)

* the same with its drains at vcm
alter vda dc = 0
alter vdb dc = 0
op
wrdata tuner_model_large_vcm.txt v(vc) v(ra) v(rb) v(xfilter.xloops.vcm) i(vda) i(vdb)

* master at vcm, and the held integrators
alter ega gain=0
alter egb gain=0
op
wrdata tuner_model_zero.txt v(vc) v(ra) v(rb) v(xfilter.xloops.vcm) i(vda) i(vdb)
let offsetf = v(f2p) - v(f2n)
let offsetb = v(b2p) - v(b2n)
echo "tuner_model: integrator 2 node offsets $&offsetf and $&offsetb V"
if abs(offsetf) > 0.01 | abs(offsetb) > 0.01
  echo "tuner_model: an integrator 2 is not at its DC point, run stopped"
  quit 1
end

* small signal of the filter, the master and both integrators 2
save v(outp) v(outn) i(vda) i(vdb) v(f2p) v(f2n) v(b2p) v(b2n) i(vfullp) i(vfulln) i(vservofp) i(vservofn)
+ i(vbarep) i(vbaren) i(vservobp) i(vservobn) i(vfk23p) i(vfk23n) i(vbk23p) i(vbk23n)
ac dec 100 1k 100meg
wrdata tuner_model_response.txt v(outp) v(outn)
wrdata tuner_model_ac.txt i(vda) i(vdb) v(f2p) v(f2n) v(b2p) v(b2n) i(vfullp) i(vfulln)
+ i(vservofp) i(vservofn) i(vbarep) i(vbaren) i(vservobp) i(vservobn) i(vfk23p) i(vfk23n)
+ i(vbk23p) i(vbk23n)
echo "tuner_model: AC run done"
.endc

.end
