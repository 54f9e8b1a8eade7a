Baycif offset bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice
.include $ROOT/benches/manual_mode.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc auto rst_n ph1 ph2 hold missing baycif

.control
set num_threads=1
save v(outp) v(outn)
.include $ROOT/benches/tune.ctl

* keep results in the const plot across analyses
setplot const
let offset_gain = 0
let offset_output = 0

* DC transimpedance, signed, from 1 kHz
ac lin 1 1k 1k
let offset_gain = real(v(outp) - v(outn))
if offset_gain = 0
  echo "offset: zero transimpedance, run stopped"
  quit 1
end

* output with zero input
op
let offset_output = v(outp) - v(outn)
let ios_na = 1e9 * offset_output / offset_gain
echo "offset: $&offset_output V at the output over $&offset_gain Ohm"
echo "ios_na = $&ios_na"
.endc

.end
