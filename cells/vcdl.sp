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
* inputs each. Every other tap gets two kit inverters with the same 2-fin
* clock-pin gates. The tap sampler beside the line adds its own equal load
* to every tap.
xclock1_0   vss vdd tap1   nc_c1_0   INVxp67_ASAP7_75t_R
xclock1_1   vss vdd tap1   nc_c1_1   INVxp67_ASAP7_75t_R
xclock2_0   vss vdd tap2   nc_c2_0   INVxp67_ASAP7_75t_R
xclock2_1   vss vdd tap2   nc_c2_1   INVxp67_ASAP7_75t_R
xclock3_0   vss vdd tap3   nc_c3_0   INVxp67_ASAP7_75t_R
xclock3_1   vss vdd tap3   nc_c3_1   INVxp67_ASAP7_75t_R
xclock4_0   vss vdd tap4   nc_c4_0   INVxp67_ASAP7_75t_R
xclock4_1   vss vdd tap4   nc_c4_1   INVxp67_ASAP7_75t_R
xclock5_0   vss vdd tap5   nc_c5_0   INVxp67_ASAP7_75t_R
xclock5_1   vss vdd tap5   nc_c5_1   INVxp67_ASAP7_75t_R
xclock6_0   vss vdd tap6   nc_c6_0   INVxp67_ASAP7_75t_R
xclock6_1   vss vdd tap6   nc_c6_1   INVxp67_ASAP7_75t_R
xclock7_0   vss vdd tap7   nc_c7_0   INVxp67_ASAP7_75t_R
xclock7_1   vss vdd tap7   nc_c7_1   INVxp67_ASAP7_75t_R
xclock8_0   vss vdd tap8   nc_c8_0   INVxp67_ASAP7_75t_R
xclock8_1   vss vdd tap8   nc_c8_1   INVxp67_ASAP7_75t_R
xclock9_0   vss vdd tap9   nc_c9_0   INVxp67_ASAP7_75t_R
xclock9_1   vss vdd tap9   nc_c9_1   INVxp67_ASAP7_75t_R
xclock10_0   vss vdd tap10  nc_c10_0   INVxp67_ASAP7_75t_R
xclock10_1   vss vdd tap10  nc_c10_1   INVxp67_ASAP7_75t_R
xclock11_0   vss vdd tap11  nc_c11_0   INVxp67_ASAP7_75t_R
xclock11_1   vss vdd tap11  nc_c11_1   INVxp67_ASAP7_75t_R
xclock13_0   vss vdd tap13  nc_c13_0   INVxp67_ASAP7_75t_R
xclock13_1   vss vdd tap13  nc_c13_1   INVxp67_ASAP7_75t_R
.ends vcdl
