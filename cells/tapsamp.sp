* ==============================================================================
* tapsamp.sp : tap sampler, matched buffers and static flip-flops
* ==============================================================================
.subckt tapsamp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------
* Every tap, tap 0 included, drives exactly one BUFx2 input. The line benches
* load each tap with the same buffer, so the line does not see the flip-flops.
Xclock   vss vdd tap0   clock_in BUFx2_ASAP7_75t_R
Xdata1   vss vdd tap1   data1    BUFx2_ASAP7_75t_R
Xdata2   vss vdd tap2   data2    BUFx2_ASAP7_75t_R
Xdata3   vss vdd tap3   data3    BUFx2_ASAP7_75t_R
Xdata4   vss vdd tap4   data4    BUFx2_ASAP7_75t_R
Xdata5   vss vdd tap5   data5    BUFx2_ASAP7_75t_R
Xdata6   vss vdd tap6   data6    BUFx2_ASAP7_75t_R
Xdata7   vss vdd tap7   data7    BUFx2_ASAP7_75t_R
Xdata8   vss vdd tap8   data8    BUFx2_ASAP7_75t_R
Xdata9   vss vdd tap9   data9    BUFx2_ASAP7_75t_R
Xdata10  vss vdd tap10  data10   BUFx2_ASAP7_75t_R
Xdata11  vss vdd tap11  data11   BUFx2_ASAP7_75t_R
Xdata12  vss vdd tap12  data12   BUFx2_ASAP7_75t_R
Xdata13  vss vdd tap13  data13   BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* Two inverters delay the clock by about the master's own delay from data to
* m, so the flip-flops sample near the tap-0 edge. Both are gate delays and
* track over corners. The complement lags clock, which keeps the master and
* slave from being open together at either edge.
Nck1_n    clock_n  clock_in vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ clock_in load near that of a data net
Nck1_p    clock_n  clock_in vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ same, and most of the clock delay
Nck2_n    clock    clock_n  vss    vss  nmos_rvt nfin=24 l=20n delvtrand={dvt(24)}       $ drives 39 gates of 1 to 4 fins and the complement
Nck2_p    clock    clock_n  vdd    vdd  pmos_rvt nfin=24 l=20n delvtrand={dvt(24)}       $ same
Nckb_n    clock_b  clock    vss    vss  nmos_rvt nfin=8  l=20n delvtrand={dvt(8)}        $ drives 39 gates of 1 to 3 fins
Nckb_p    clock_b  clock    vdd    vdd  pmos_rvt nfin=8  l=20n delvtrand={dvt(8)}        $ same

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
* q[k] is tap k, sampled near the tap-0 edge.
Xbit1    data1   clock clock_b q1   vdd vss tapsamp_ff
Xbit2    data2   clock clock_b q2   vdd vss tapsamp_ff
Xbit3    data3   clock clock_b q3   vdd vss tapsamp_ff
Xbit4    data4   clock clock_b q4   vdd vss tapsamp_ff
Xbit5    data5   clock clock_b q5   vdd vss tapsamp_ff
Xbit6    data6   clock clock_b q6   vdd vss tapsamp_ff
Xbit7    data7   clock clock_b q7   vdd vss tapsamp_ff
Xbit8    data8   clock clock_b q8   vdd vss tapsamp_ff
Xbit9    data9   clock clock_b q9   vdd vss tapsamp_ff
Xbit10   data10  clock clock_b q10  vdd vss tapsamp_ff
Xbit11   data11  clock clock_b q11  vdd vss tapsamp_ff
Xbit12   data12  clock clock_b q12  vdd vss tapsamp_ff
Xbit13   data13  clock clock_b q13  vdd vss tapsamp_ff

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_clock_in  clock_in  vss {cw}
Cw_clock_n   clock_n   vss {cw}
Cw_clock     clock     vss {cw}
Cw_clock_b   clock_b   vss {cw}
Cw_data1     data1     vss {cw}
Cw_data2     data2     vss {cw}
Cw_data3     data3     vss {cw}
Cw_data4     data4     vss {cw}
Cw_data5     data5     vss {cw}
Cw_data6     data6     vss {cw}
Cw_data7     data7     vss {cw}
Cw_data8     data8     vss {cw}
Cw_data9     data9     vss {cw}
Cw_data10    data10    vss {cw}
Cw_data11    data11    vss {cw}
Cw_data12    data12    vss {cw}
Cw_data13    data13    vss {cw}
.ends tapsamp
