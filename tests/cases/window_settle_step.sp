Window and settling measures on a first-order step
* vc steps from 0 V to 1 V at 1 us through a 1 us time constant, and ramp rises by 0.1 V a microsecond.
vstep drive 0 dc 0 pwl(0 0 1u 0 1.001u 1)
rstep drive vc 1k
cstep vc 0 1n
vramp ramp 0 dc 0 pwl(0 0 10u 1)
.control
set num_threads=1
tran 10n 10u 0 10n
let window_wave = v(ramp)
let window_from = WINDOW_FROM
let window_to = WINDOW_TO
.include WINDOW_CTL
echo "ramp_avg = $&window_avg"
echo "ramp_min = $&window_min"
echo "ramp_max = $&window_max"
let settle_wave = v(vc)
let settle_from = SETTLE_FROM
let settle_to = SETTLE_TO
let settle_final = 1
let settle_band = 0.01
.include SETTLE_CTL
let settle_us = settle_time * 1e6
echo "settle_us = $&settle_us"
.endc
.end
