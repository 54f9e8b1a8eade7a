* Break each loop in turn
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
+ v(g1p) v(g1n) v(inp) v(inn) i(vint1p) i(vint1n)
+ v(g2p) v(g2n) v(a2p) v(a2n) i(vint2p) i(vint2n)
+ v(g3p) v(g3n) v(a3p) v(a3n) i(vint3p) i(vint3n)
+ v(m1i) v(m1o) i(vcm1) v(m2i) v(m2o) i(vcm2) v(m3i) v(m3o) i(vcm3)

alter imix acmag=0

foreach k 1 2 3

  * internal loop, differential then common mode
  foreach mode dm cm
    strcmp loops_cm $mode "cm"
    if $loops_cm <> 0
      alter vint{$k}n acphase=180
      alter iint{$k}n acphase=180
      alter chold{$k} = 1e-18
    else
      alter vint{$k}n acphase=0
      alter iint{$k}n acphase=0
      alter chold{$k} = 1
    end

    alter vint{$k}p acmag=1
    alter vint{$k}n acmag=1
    ac dec 50 1k 10g
    if $k = 1
      wrdata loops_int{$k}_{$mode}_v.txt v(g{$k}p) v(g{$k}n) v(inp) v(inn)
    else
      wrdata loops_int{$k}_{$mode}_v.txt v(g{$k}p) v(g{$k}n) v(a{$k}p) v(a{$k}n)
    end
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
  alter chold{$k} = 1e-18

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
