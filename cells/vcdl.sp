* ==============================================================================
* vcdl.sp : delay line, stage 0 to stage 13, clock-pin dummies
* ==============================================================================
.subckt vcdl in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ vbn vbp band0 band1 band2 vdd vss

* Stages
* Stage 0 gives the PFD reference the same slope as tap 12, and stage 13
* loads tap 12 like every other tap.
xstage0  in    tap0   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage1  tap0  tap1   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage2  tap1  tap2   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage3  tap2  tap3   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage4  tap3  tap4   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage5  tap4  tap5   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage6  tap5  tap6   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage7  tap6  tap7   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage8  tap7  tap8   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage9  tap8  tap9   vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage10 tap9  tap10  vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage11 tap10 tap11  vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage12 tap11 tap12  vbn vbp band0 band1 band2 vdd vss vcdl_stage
xstage13 tap12 tap13  vbn vbp band0 band1 band2 vdd vss vcdl_stage

* Clock-pin dummies
* Taps 0 and 12 clock the PFD, whose ref and fb pins each drive one flip-flop
* clock pin (the slave clock device and the clock inverter) and one small
* buffer. Every other tap gets the same load. The phase flip-flop meets a
* rising clock with its stack node high, so the dummy clock device sits at
* vdd. The tap sampler beside the line adds its own equal load to every tap.
Ndummy1       vdd      tap1   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}   $ slave clock device of the PFD flip-flop
Ndinv1_n      nc_1     tap1   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}    $ clock inverter of the same
Ndinv1_p      nc_1     tap1   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate1        vss vdd tap1   nc_late1 HB1xp67_ASAP7_75t_R   $ enable clock buffer
Ndummy2       vdd      tap2   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv2_n      nc_2     tap2   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv2_p      nc_2     tap2   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate2        vss vdd tap2   nc_late2 HB1xp67_ASAP7_75t_R
Ndummy3       vdd      tap3   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv3_n      nc_3     tap3   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv3_p      nc_3     tap3   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate3        vss vdd tap3   nc_late3 HB1xp67_ASAP7_75t_R
Ndummy4       vdd      tap4   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv4_n      nc_4     tap4   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv4_p      nc_4     tap4   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate4        vss vdd tap4   nc_late4 HB1xp67_ASAP7_75t_R
Ndummy5       vdd      tap5   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv5_n      nc_5     tap5   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv5_p      nc_5     tap5   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate5        vss vdd tap5   nc_late5 HB1xp67_ASAP7_75t_R
Ndummy6       vdd      tap6   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv6_n      nc_6     tap6   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv6_p      nc_6     tap6   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate6        vss vdd tap6   nc_late6 HB1xp67_ASAP7_75t_R
Ndummy7       vdd      tap7   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv7_n      nc_7     tap7   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv7_p      nc_7     tap7   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate7        vss vdd tap7   nc_late7 HB1xp67_ASAP7_75t_R
Ndummy8       vdd      tap8   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv8_n      nc_8     tap8   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv8_p      nc_8     tap8   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate8        vss vdd tap8   nc_late8 HB1xp67_ASAP7_75t_R
Ndummy9       vdd      tap9   vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv9_n      nc_9     tap9   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv9_p      nc_9     tap9   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate9        vss vdd tap9   nc_late9 HB1xp67_ASAP7_75t_R
Ndummy10      vdd      tap10  vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv10_n     nc_10    tap10  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv10_p     nc_10    tap10  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate10       vss vdd tap10  nc_late10 HB1xp67_ASAP7_75t_R
Ndummy11      vdd      tap11  vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv11_n     nc_11    tap11  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv11_p     nc_11    tap11  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate11       vss vdd tap11  nc_late11 HB1xp67_ASAP7_75t_R
Ndummy13      vdd      tap13  vdd  vss  nmos_lvt nfin=64  l=20n delvtrand={dvt(64)}
Ndinv13_n     nc_13    tap13  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv13_p     nc_13    tap13  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
xlate13       vss vdd tap13  nc_late13 HB1xp67_ASAP7_75t_R
.ends vcdl
