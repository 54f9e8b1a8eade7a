Baycif integrator 1 unity-gain testbench, netlist against schematic

* Run by benches/ugf.py, which writes the renamed schematic into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/integrator1_schematic.spice

* blocks of the schematic and of the next stages
* ngspice keeps the first definition of a subcircuit, so a block that the netlist already holds
* is skipped here with a warning.
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/copy.spice
.include $ROOT/spice/halfcopy.spice
.include $ROOT/spice/bias.spice

* surroundings and next stages of one integrator 1 with its loss opened
.subckt ugf_stage supply vcset vdd vc xp xn lp ln hp hn vcm nbias pbias
rsupply supply vdd 1 noisy=0
rvc vcset vc 10k noisy=0
xbias vdd 0 vc nbias pbias vcm bias

* mixer output impedance on the integrating nodes
rmix xp xn 400k noisy=0
cmix xp xn 0.5p
cinp xp 0 1p
cinn xn 0 1p

* next stage of the loss copy, an input as integrator 1's with its own loss and the mixer
xintl vdd 0 vc lp ln lp ln ml pbias cpl integrator
xcml vdd 0 lp ln vcm ml nbias pbias cmfb
xclp lp 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xcln ln 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xkl vdd 0 vc lp ln cpl lp ln copy
rmixl lp ln 400k noisy=0
cmixl lp ln 0.5p
cinpl lp 0 1p
cinnl ln 0 1p

* next stage of the half copy, an input as integrator 2's, made lossy by a unit copy
xinth vdd 0 vc hp hn hp hn mh pbias cph integrator
xcmh vdd 0 hp hn vcm mh nbias pbias cmfb
xchp hp 0 sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xchn hn 0 sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4
xkh vdd 0 vc hp hn cph hp hn copy

* estimated wire loads of the next stages
cwlp lp 0 60f
cwln ln 0 60f
cwcl cpl 0 20f
cwhp hp 0 60f
cwhn hn 0 60f
cwch cph 0 20f
.ends ugf_stage

* supply and control voltage
* The control voltage is the tuned one at tt, held at every corner.
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.78

* integrator 1 from the netlist, gates and common-mode loop closed as in the filter
xcell vddc 0 vcc cxp cxn cxp cxn ccm ccm clp cln chp chn vcmc nbiasc pbiasc integrator1
xcellstage supply vcset vddc vcc cxp cxn clpl clnl chp chn vcmc nbiasc pbiasc ugf_stage
icell cdn cdp dc 0 ac 1
vcellinp cdp cxp dc 0
vcellinn cdn cxn dc 0
vcelllp clp clpl dc 0
vcellln cln clnl dc 0

* its schematic
xref vddr 0 vcr rxp rxn rxp rxn rcm rcm rlp rln rhp rhn vcmr nbiasr pbiasr integrator1_schematic
xrefstage supply vcset vddr vcr rxp rxn rlpl rlnl rhp rhn vcmr nbiasr pbiasr ugf_stage
iref rdn rdp dc 0 ac 1
vrefinp rdp rxp dc 0
vrefinn rdn rxn dc 0
vreflp rlp rlpl dc 0
vrefln rln rlnl dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that both are at their DC point
save v(cxp) v(cxn) v(rxp) v(rxn) v(vcmc) v(vcmr) v(vcc)
op
let cell_offset = v(cxp) - v(cxn)
let ref_offset = v(rxp) - v(rxn)
let cell_level = (v(cxp) + v(cxn)) / 2 - v(vcmc)
let ref_level = (v(rxp) + v(rxn)) / 2 - v(vcmr)
let control_level = v(vcc)
echo "ugf: vc $&control_level V, node offsets $&cell_offset and $&ref_offset V, common mode $&cell_level and $&ref_level V from vcm"
if abs(cell_offset) > 0.01 | abs(ref_offset) > 0.01
  echo "ugf: an integrator is not at its DC point, run stopped"
  quit 1
end

* drive both and probe their opened loss copies
save i(vcellinp) i(vcellinn) i(vcelllp) i(vcellln) i(vrefinp) i(vrefinn) i(vreflp) i(vrefln)
ac dec 100 10k 100meg
wrdata ugf_ac.txt i(vcellinp) i(vcellinn) i(vcelllp) i(vcellln) i(vrefinp) i(vrefinn) i(vreflp) i(vrefln)
echo "ugf: AC run done"
.endc

.end
