* Integrator 1, flat as extracted

* xcore.xm1p and xloss.xm5 are drawn as two fingers each. One finger of each, and xcore.xt2n, have
* drain and source the other way round, and two shorted dummies are added.
.subckt integrator1 vdd vss vc xp xn gp gn cmo cmi lp ln hp hn vcm nbias pbias
X0 xp gp xcore_s1p vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
X1 xcore_s1p gp xp vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
X2 xn gn xcore_s1n vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
X4 xcore_s1p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X5 xcore_s1n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X6 xcore_s1p vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X7 xcore_s1n vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X8 xp gn xcore_s2p vss sky130_fd_pr__nfet_01v8 w=10.25 l=4 ad=2.97 as=2.97 pd=21.08 ps=21.08
X9 xn gp xcore_s2n vss sky130_fd_pr__nfet_01v8 w=10.25 l=4 ad=2.97 as=2.97 pd=21.08 ps=21.08
X10 xcore_s2p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=8 ad=1.19 as=1.19 pd=8.78 ps=8.78
X11 vss vc xcore_s2n vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=8 ad=1.19 as=1.19 pd=8.78 ps=8.78
X12 xcore_s2p vss vss sky130_fd_pr__res_high_po w=0.69 l=66.3
X13 xcore_s2n vss vss sky130_fd_pr__res_high_po w=0.69 l=66.3
X14 xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
X15 xp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
X16 xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
X17 xn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
X18 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
X19 xp cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 ad=1.39 as=1.39 pd=10.18 ps=10.18
X20 xn cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 ad=1.39 as=1.39 pd=10.18 ps=10.18
X21 cp xp xcore_s6p vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X22 cp xn xcore_s6n vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X23 xcore_s6p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X24 xcore_s6n vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X25 xcore_s6p vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X26 xcore_s6n vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X27 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
X28 vdd xp xcm_sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X29 vdd xn xcm_sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X30 xcm_sp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
X31 xcm_sn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
X32 xcm_sp xcm_r1m vss sky130_fd_pr__res_high_po w=0.35 l=53.35
X33 xcm_r1m xcm_sm vss sky130_fd_pr__res_high_po w=0.35 l=53.35
X34 xcm_sn xcm_r2m vss sky130_fd_pr__res_high_po w=0.35 l=53.35
X35 xcm_r2m xcm_sm vss sky130_fd_pr__res_high_po w=0.35 l=53.35
X36 vdd vcm xcm_sr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X37 xcm_sr nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
X38 xcm_d1 xcm_sm xcm_st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X39 cmo xcm_sr xcm_st vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X40 xcm_st pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
X41 xcm_d1 xcm_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 ad=1.39 as=1.39 pd=10.18 ps=10.18
X42 cmo xcm_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=8 ad=1.39 as=1.39 pd=10.18 ps=10.18
X43 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X44 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X45 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X46 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X47 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X48 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X49 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X50 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X51 xcm_cz vss sky130_fd_pr__cap_mim_m3_1 w=21.235 l=21.235
X52 cmo xcm_cz vss sky130_fd_pr__res_high_po w=0.35 l=38
X53 lp xp xloss_sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
X54 ln xn xloss_sn vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
X55 xloss_sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
X56 xloss_sn vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
X57 xloss_sp vss vss sky130_fd_pr__res_high_po w=0.69 l=34
X58 xloss_sn vss vss sky130_fd_pr__res_high_po w=0.69 l=34
X59 lp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
X60 vdd cp lp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
X61 ln cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
X62 hp xp xhalf_sp vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X63 hn xn xhalf_sn vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X64 xhalf_sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X65 xhalf_sn vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
X66 xhalf_sp vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X67 xhalf_sn vss vss sky130_fd_pr__res_high_po w=0.69 l=68
X68 hp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
X69 hn cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
X70 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X71 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X72 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X73 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X74 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X75 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X76 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X77 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X78 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X79 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X80 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X81 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X82 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X83 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X84 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X85 xp vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X86 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X87 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X88 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X89 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X90 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X91 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X92 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X93 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X94 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X95 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X96 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X97 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X98 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X99 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X100 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
X101 xn vss sky130_fd_pr__cap_mim_m3_1 w=19.89 l=19.89
Cw0 vss xp 96.3f
Cw1 vss xn 95.8f
Cw2 cp vss 31.2f
Cw3 vss xcore_s1p 4.1f
Cw4 lp xp 0.62f
Cw5 ln xn 0.61f
.ends integrator1
