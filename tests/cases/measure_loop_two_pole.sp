Two-pole differential loop for the Tian probe test

* receiving nodes r, first stage into b, second stage drives d
rrp rp 0 20k
crp rp 0 0.5p
rrn rn 0 20k
crn rn 0 0.5p
g1p 0 bp rp 0 -1m
gxp 0 bp rn 0 -0.4m
g1n 0 bn rn 0 -1m
gxn 0 bn rp 0 -0.4m
rbp bp 0 100k
cbp bp 0 2p
rbn bn 0 100k
cbn bn 0 2p
g2p 0 dp bp 0 50u
g2n 0 dn bn 0 50u
rdp dp 0 20k
cdp dp 0 0.5p
rdn dn 0 20k
cdn dn 0 0.5p

* probes as in the loops bench
vprobep rp dp dc 0 ac 0
vproben rn dn dc 0 ac 0
iprobep 0 dp dc 0 ac 0
iproben 0 dn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode dm cm
  strcmp loop_cm $mode "cm"
  if $loop_cm <> 0
    alter vproben acphase=180
    alter iproben acphase=180
  else
    alter vproben acphase=0
    alter iproben acphase=0
  end
  alter vprobep acmag=1
  alter vproben acmag=1
  ac dec 50 1k 10g
  wrdata loop_{$mode}_v.txt v(rp) v(rn) v(dp) v(dn)
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  ac dec 50 1k 10g
  wrdata loop_{$mode}_i.txt i(vprobep) i(vproben)
  alter iprobep acmag=0
  alter iproben acmag=0
end
.endc

.end
