Baycif loop stability bench

.include $ROOT/spice/baycif.spice
.include $ROOT/benches/surroundings.spice

* supply and control voltage
vsupply supply 0 dc {vdd}
vvc vcset 0 dc 0.9

* mixer
imix inn inp dc 0 ac 1

xfilter vdd 0 inp inn outp outn vc
+ a1p a1n g1p g1n m1o m1i a2p a2n g2p g2n m2o m2i a3p a3n g3p g3n m3o m3i baycif_loops

* Every probe source has its + node on the receiving side (gate or cmc input),
* and every injection source drives the amplifier side.

* internal-loop probes, matched in both halves
vint1p g1p a1p dc 0 ac 0
vint1n g1n a1n dc 0 ac 0
iint1p 0 a1p dc 0 ac 0
iint1n 0 a1n dc 0 ac 0
vint2p g2p a2p dc 0 ac 0
vint2n g2n a2n dc 0 ac 0
iint2p 0 a2p dc 0 ac 0
iint2n 0 a2n dc 0 ac 0
vint3p g3p a3p dc 0 ac 0
vint3n g3n a3n dc 0 ac 0
iint3p 0 a3p dc 0 ac 0
iint3n 0 a3n dc 0 ac 0

* CMFB probes
vcm1 m1i m1o dc 0 ac 0
icm1 0 m1o dc 0 ac 0
vcm2 m2i m2o dc 0 ac 0
icm2 0 m2o dc 0 ac 0
vcm3 m3i m3o dc 0 ac 0
icm3 0 m3o dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
+ v(g1p) v(g1n) v(a1p) v(a1n) i(vint1p) i(vint1n)
+ v(g2p) v(g2n) v(a2p) v(a2n) i(vint2p) i(vint2n)
+ v(g3p) v(g3n) v(a3p) v(a3n) i(vint3p) i(vint3n)
+ v(m1i) v(m1o) i(vcm1) v(m2i) v(m2o) i(vcm2) v(m3i) v(m3o) i(vcm3)

.include $ROOT/benches/tune.ctl
echo "loops: tuned at vc $&tuned_vc V, breaking each loop in turn"
alter imix acmag=0

foreach k 1 2 3

  * internal loop, differential then common mode
  foreach mode dm cm
    strcmp loops_cm $mode "cm"
    if $loops_cm <> 0
      alter vint{$k}n acphase=180
      alter iint{$k}n acphase=180
    else
      alter vint{$k}n acphase=0
      alter iint{$k}n acphase=0
    end

    alter vint{$k}p acmag=1
    alter vint{$k}n acmag=1
    ac dec 50 1k 10g
    wrdata loops_int{$k}_{$mode}_v.txt v(g{$k}p) v(g{$k}n) v(a{$k}p) v(a{$k}n)
    alter vint{$k}p acmag=0
    alter vint{$k}n acmag=0

    alter iint{$k}p acmag=1
    alter iint{$k}n acmag=1
    ac dec 50 1k 10g
    wrdata loops_int{$k}_{$mode}_i.txt i(vint{$k}p) i(vint{$k}n)
    alter iint{$k}p acmag=0
    alter iint{$k}n acmag=0
    echo "loops: internal loop $k, $mode drive done"
  end

  * common-mode loop, one probe on the cmc wire
  alter vcm{$k} acmag=1
  ac dec 50 1k 10g
  wrdata loops_cm{$k}_v.txt v(m{$k}i) v(m{$k}o)
  alter vcm{$k} acmag=0

  alter icm{$k} acmag=1
  ac dec 50 1k 10g
  wrdata loops_cm{$k}_i.txt i(vcm{$k})
  alter icm{$k} acmag=0
  echo "loops: common-mode loop $k done"
end
.endc

.end
