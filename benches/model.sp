Baycif model testbench

* Run by benches/model_bench.py, which writes the ladder with its probed copies into the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_circuit.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, and the drives of integrators 2 and 3 and of the output
imix inn inp dc 0 ac 1
idrive2 a2n a2p dc 0 ac 0
idrive3 a3n a3p dc 0 ac 0
idriveo outn outp dc 0 ac 0

* holds of the block runs, each node to AC ground through a probe
* They stay at zero for the filter runs and are set to 1 mF, 0.2 Ohm at 1 kHz, for the blocks.
vhold1p inp hold1p dc 0
vhold1n inn hold1n dc 0
vhold2p a2p hold2p dc 0
vhold2n a2n hold2n dc 0
vhold3p a3p hold3p dc 0
vhold3n a3n hold3n dc 0
vholdop outp holdop dc 0
vholdon outn holdon dc 0
chold1p hold1p 0 0
chold1n hold1n 0 0
chold2p hold2p 0 0
chold2n hold2n 0 0
chold3p hold3p 0 0
chold3n hold3n 0 0
choldop holdop 0 0
choldon holdon 0 0

* differential servos of the offset run, off until then
gservo1 inp inn inp inn 0
gservo2 a2p a2n a2p a2n 0
gservo3 a3p a3n a3p a3n 0

* differential hold currents as voltages, the outputs of the node noise runs
hnoise1a nz1a 0 vhold1p 0.5
hnoise1 nz1 nz1a vhold1n -0.5
hnoise2a nz2a 0 vhold2p 0.5
hnoise2 nz2 nz2a vhold2n -0.5
hnoise3a nz3a 0 vhold3p 0.5
hnoise3 nz3 nz3a vhold3n -0.5
hnoiseoa nzoa 0 vholdop 0.5
hnoiseo nzo nzoa vholdon -0.5

* KLU gives wrong .noise results, so keep the sparse solver.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $SIGNOFF_DIR/model_vectors.ctl
save v(outp) v(outn)

* tune, or set the control voltage of a record run
.include $SIGNOFF_DIR/model_control.ctl
echo "model: vc $&tuned_vc V, running the filter"

* filter response, offset and noise
ac dec 100 1k 100meg
wrdata model_response.txt v(outp) v(outn)
save v(outp) v(outn)
op
wrdata model_filter_op.txt v(outp) v(outn)
save all
noise v(outp,outn) imix dec 50 1k 2.2meg
setplot previous
wrdata model_filter_noise.txt onoise_spectrum

* block offsets with every integrating node held at zero difference
echo "model: running the block offsets"
save $model_nodes $model_probes
alter gservo1 gain = 10m
alter gservo2 gain = 10m
alter gservo3 gain = 10m
op
wrdata model_offsets.txt $model_nodes $model_probes
alter gservo1 gain = 0
alter gservo2 gain = 0
alter gservo3 gain = 0

* block responses, one node driven and every other node held
alter imix acmag = 0
foreach node 1 2 3 o
  foreach hold 1p 1n 2p 2n 3p 3n op on
    alter chold{$hold} = 1m
  end
  alter chold{$node}p = 0
  alter chold{$node}n = 0
  if $node = 1
    alter imix acmag = 1
  else
    alter idrive{$node} acmag = 1
  end
  echo "model: running block $node"
  ac dec 50 1k 100meg
  wrdata model_block{$node}.txt $model_nodes $model_probes
  alter imix acmag = 0
  alter idrive2 acmag = 0
  alter idrive3 acmag = 0
  alter idriveo acmag = 0
end

* node noise with every node held
foreach hold 1p 1n 2p 2n 3p 3n op on
  alter chold{$hold} = 1m
end
alter idrive2 acmag = 1
alter idrive3 acmag = 1
alter idriveo acmag = 1
alter imix acmag = 1
save all
foreach node 1 2 3 o
  echo "model: running the noise of node $node"
  if $node = 1
    noise v(nz1) imix dec 50 1k 2.2meg
  else
    noise v(nz{$node}) idrive{$node} dec 50 1k 2.2meg
  end
  setplot previous
  wrdata model_noise{$node}.txt inoise_spectrum onoise_spectrum
end
.endc

.end
