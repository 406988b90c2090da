* ==============================================================================
* vcdl.sp : delay line, stage 0 to stage 13, equal tap loads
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

* Sampler inputs
* Each tap carries one sampler D pin. Until the tap sampler is built, the kit
* inverter with the D pin's 3-fin gates stands in for it.
xsample0  vss vdd tap0   nc_s0   INVx1_ASAP7_75t_R
xsample1  vss vdd tap1   nc_s1   INVx1_ASAP7_75t_R
xsample2  vss vdd tap2   nc_s2   INVx1_ASAP7_75t_R
xsample3  vss vdd tap3   nc_s3   INVx1_ASAP7_75t_R
xsample4  vss vdd tap4   nc_s4   INVx1_ASAP7_75t_R
xsample5  vss vdd tap5   nc_s5   INVx1_ASAP7_75t_R
xsample6  vss vdd tap6   nc_s6   INVx1_ASAP7_75t_R
xsample7  vss vdd tap7   nc_s7   INVx1_ASAP7_75t_R
xsample8  vss vdd tap8   nc_s8   INVx1_ASAP7_75t_R
xsample9  vss vdd tap9   nc_s9   INVx1_ASAP7_75t_R
xsample10 vss vdd tap10  nc_s10  INVx1_ASAP7_75t_R
xsample11 vss vdd tap11  nc_s11  INVx1_ASAP7_75t_R
xsample12 vss vdd tap12  nc_s12  INVx1_ASAP7_75t_R
xsample13 vss vdd tap13  nc_s13  INVx1_ASAP7_75t_R

* Clock-pin dummies
* Taps 0 and 12 clock the PFD, whose ref and fb pins are two flip-flop clock
* inputs each. Every other tap gets two kit inverters with the same 2-fin
* clock-pin gates.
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
