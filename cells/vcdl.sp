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
* Taps 0 and 12 clock the PFD, whose ref and fb pins are two flip-flop clock
* pins each: the slave clock device and the clock inverter. Every other tap
* gets the same devices twice. The phase flip-flop meets a rising clock with
* its stack node high, the enable flip-flop with it low, and each dummy
* stands for one of them. The tap sampler beside the line adds its own equal
* load to every tap.
Ndummy1_0     vdd      tap1   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}   $ slave clock device of the PFD flip-flop
Ndinv1_0_n    nc_1_0   tap1   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}    $ clock inverter of the same
Ndinv1_0_p    nc_1_0   tap1   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy1_1     vss      tap1   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv1_1_n    nc_1_1   tap1   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv1_1_p    nc_1_1   tap1   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy2_0     vdd      tap2   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv2_0_n    nc_2_0   tap2   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv2_0_p    nc_2_0   tap2   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy2_1     vss      tap2   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv2_1_n    nc_2_1   tap2   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv2_1_p    nc_2_1   tap2   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy3_0     vdd      tap3   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv3_0_n    nc_3_0   tap3   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv3_0_p    nc_3_0   tap3   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy3_1     vss      tap3   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv3_1_n    nc_3_1   tap3   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv3_1_p    nc_3_1   tap3   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy4_0     vdd      tap4   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv4_0_n    nc_4_0   tap4   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv4_0_p    nc_4_0   tap4   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy4_1     vss      tap4   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv4_1_n    nc_4_1   tap4   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv4_1_p    nc_4_1   tap4   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy5_0     vdd      tap5   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv5_0_n    nc_5_0   tap5   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv5_0_p    nc_5_0   tap5   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy5_1     vss      tap5   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv5_1_n    nc_5_1   tap5   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv5_1_p    nc_5_1   tap5   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy6_0     vdd      tap6   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv6_0_n    nc_6_0   tap6   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv6_0_p    nc_6_0   tap6   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy6_1     vss      tap6   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv6_1_n    nc_6_1   tap6   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv6_1_p    nc_6_1   tap6   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy7_0     vdd      tap7   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv7_0_n    nc_7_0   tap7   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv7_0_p    nc_7_0   tap7   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy7_1     vss      tap7   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv7_1_n    nc_7_1   tap7   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv7_1_p    nc_7_1   tap7   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy8_0     vdd      tap8   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv8_0_n    nc_8_0   tap8   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv8_0_p    nc_8_0   tap8   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy8_1     vss      tap8   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv8_1_n    nc_8_1   tap8   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv8_1_p    nc_8_1   tap8   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy9_0     vdd      tap9   vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv9_0_n    nc_9_0   tap9   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv9_0_p    nc_9_0   tap9   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy9_1     vss      tap9   vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv9_1_n    nc_9_1   tap9   vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv9_1_p    nc_9_1   tap9   vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy10_0    vdd      tap10  vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv10_0_n   nc_10_0  tap10  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv10_0_p   nc_10_0  tap10  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy10_1    vss      tap10  vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv10_1_n   nc_10_1  tap10  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv10_1_p   nc_10_1  tap10  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy11_0    vdd      tap11  vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv11_0_n   nc_11_0  tap11  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv11_0_p   nc_11_0  tap11  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy11_1    vss      tap11  vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv11_1_n   nc_11_1  tap11  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv11_1_p   nc_11_1  tap11  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy13_0    vdd      tap13  vdd  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv13_0_n   nc_13_0  tap13  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv13_0_p   nc_13_0  tap13  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndummy13_1    vss      tap13  vss  vss  nmos_lvt nfin=24  l=20n delvtrand={dvt(24)}
Ndinv13_1_n   nc_13_1  tap13  vss  vss  nmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
Ndinv13_1_p   nc_13_1  tap13  vdd  vdd  pmos_rvt nfin=2   l=20n delvtrand={dvt(2)}
.ends vcdl
