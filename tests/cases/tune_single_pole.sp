Tuning search on a single pole
* The conductance across the input follows vc, so the -3 dB frequency is gain*vc/(2*pi*1 nF).
vvc vcset 0 dc 0.9
rvc vcset vc 10k
imix inn inp dc 0 ac 1
rground inn 0 1
bload inp inn i = v(inp,inn)*v(vc)*{gain}
cload inp inn 1n
rleak inp inn 1meg
eoutp outp 0 inp inn 0.5
eoutn outn 0 inn inp 0.5
.param gain=10m
.control
set num_threads=1
REPORT_END
.include TUNE_CTL
echo "found_vc = $&tuned_vc"
echo "found_f3db = $&f3db"
.endc
.end
