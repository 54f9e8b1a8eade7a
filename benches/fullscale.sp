Baycif full-scale headroom testbench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer, full scale near the band edge where the states peak
imix inn inp dc 0 ac 1 sin(0 20u 1.8meg)

xfilter vdd 0 inp inn outp outn vc baycif

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(inp) v(inn) v(xfilter.xloops.in2p) v(xfilter.xloops.in2n) v(xfilter.xloops.in3p) v(xfilter.xloops.in3n)
+ v(xfilter.xloops.x1p) v(xfilter.xloops.x1n) v(xfilter.xloops.x2p) v(xfilter.xloops.x2n) v(xfilter.xloops.x3p) v(xfilter.xloops.x3n)
+ v(xfilter.xloops.xk11.sp) v(xfilter.xloops.xk11.sn) v(xfilter.xloops.xk21a.sp) v(xfilter.xloops.xk21a.sn) v(xfilter.xloops.xk33.sp) v(xfilter.xloops.xk33.sn)
.include $ROOT/benches/tune.ctl

* saturation voltages at the operating point
op
let sat_cg = @m.xfilter.xloops.xint1.xm3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_source = @m.xfilter.xloops.xint1.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_pair = @m.xfilter.xloops.xk11.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail = @m.xfilter.xloops.xk11.xm3.msky130_fd_pr__nfet_01v8[vdsat]
set op_plot = $curplot
setplot const
foreach name sat_cg sat_source sat_pair sat_tail
  let $name = abs({$op_plot}.$name)
end
echo "fullscale: VDSAT common gate $&sat_cg, source $&sat_source, pair $&sat_pair, tail $&sat_tail V"

* two periods after ten of settling
tran 5n 7.78u 6.67u 5n
let worst = 10
foreach side p n
  foreach stage 1 2 3
    if $stage = 1
      let input = v(in$side)
    else
      let input = v(xfilter.xloops.in$stage$side)
    end
    let node = v(xfilter.xloops.x$stage$side)
    let margin = vecmin(node - input) - sat_cg
    let margin = min(margin, vecmin(v(vdd) - node) - sat_source)
    if margin < worst
      let worst = margin
    end
  end

  * copy tails, and pair drains on the next input (integrator 2 for xk11, 1 for xk21a, 3 for xk33)
  let margin = vecmin(v(xfilter.xloops.xk11.s$side)) - sat_tail
  let margin = min(margin, vecmin(v(xfilter.xloops.xk21a.s$side)) - sat_tail)
  let margin = min(margin, vecmin(v(xfilter.xloops.xk33.s$side)) - sat_tail)
  let margin = min(margin, vecmin(v(xfilter.xloops.in2$side) - v(xfilter.xloops.xk11.s$side)) - sat_pair)
  let margin = min(margin, vecmin(v(in$side) - v(xfilter.xloops.xk21a.s$side)) - sat_pair)
  let margin = min(margin, vecmin(v(xfilter.xloops.in3$side) - v(xfilter.xloops.xk33.s$side)) - sat_pair)
  if margin < worst
    let worst = margin
  end
end

let headroom = worst*1e3
echo "fs_headroom_mv = $&headroom"
.endc

.end
