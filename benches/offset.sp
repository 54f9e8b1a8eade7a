Baycif offset bench

.include $ROOT/spice/baycif.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
rsupply supply vdd 1 noisy=0
vvc vcset 0 dc 0.9
rvc vcset vc 10k noisy=0

* mixer
imix inn inp dc 0 ac 1
rmix inp inn 40k noisy=0
cmix inp inn 0.5p
cinp inp 0 1p
cinn inn 0 1p

* ADC input
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xfilter vdd 0 inp inn outp outn vc baycif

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
