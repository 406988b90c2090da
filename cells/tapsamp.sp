* ==============================================================================
* tapsamp.sp : tap sampler, matched clock and data buffers
* ==============================================================================
.subckt tapsamp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss

* ------------------------------------------------------------------------------
* Clock and data buffers
* ------------------------------------------------------------------------------
* Every tap, tap 0 included, drives exactly one BUFx2 input. The data buffers
* carry the same load as the clock buffer, so both paths add the same delay
* and the flip-flops sample at the tap-0 edge itself.
Xclock        vss vdd tap0          clock         BUFx2_ASAP7_75t_R
Xdata1        vss vdd tap1          data1         BUFx2_ASAP7_75t_R
Xdata2        vss vdd tap2          data2         BUFx2_ASAP7_75t_R
Xdata3        vss vdd tap3          data3         BUFx2_ASAP7_75t_R
Xdata4        vss vdd tap4          data4         BUFx2_ASAP7_75t_R
Xdata5        vss vdd tap5          data5         BUFx2_ASAP7_75t_R
Xdata6        vss vdd tap6          data6         BUFx2_ASAP7_75t_R
Xdata7        vss vdd tap7          data7         BUFx2_ASAP7_75t_R
Xdata8        vss vdd tap8          data8         BUFx2_ASAP7_75t_R
Xdata9        vss vdd tap9          data9         BUFx2_ASAP7_75t_R
Xdata10       vss vdd tap10         data10        BUFx2_ASAP7_75t_R
Xdata11       vss vdd tap11         data11        BUFx2_ASAP7_75t_R
Xdata12       vss vdd tap12         data12        BUFx2_ASAP7_75t_R
Xdata13       vss vdd tap13         data13        BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
* QN is inverted once more, so q[k] is tap k itself at the rising tap-0 edge.
Xff1          vss vdd clock         data1         qn1           DFFHQNx1_ASAP7_75t_R
Xff2          vss vdd clock         data2         qn2           DFFHQNx1_ASAP7_75t_R
Xff3          vss vdd clock         data3         qn3           DFFHQNx1_ASAP7_75t_R
Xff4          vss vdd clock         data4         qn4           DFFHQNx1_ASAP7_75t_R
Xff5          vss vdd clock         data5         qn5           DFFHQNx1_ASAP7_75t_R
Xff6          vss vdd clock         data6         qn6           DFFHQNx1_ASAP7_75t_R
Xff7          vss vdd clock         data7         qn7           DFFHQNx1_ASAP7_75t_R
Xff8          vss vdd clock         data8         qn8           DFFHQNx1_ASAP7_75t_R
Xff9          vss vdd clock         data9         qn9           DFFHQNx1_ASAP7_75t_R
Xff10         vss vdd clock         data10        qn10          DFFHQNx1_ASAP7_75t_R
Xff11         vss vdd clock         data11        qn11          DFFHQNx1_ASAP7_75t_R
Xff12         vss vdd clock         data12        qn12          DFFHQNx1_ASAP7_75t_R
Xff13         vss vdd clock         data13        qn13          DFFHQNx1_ASAP7_75t_R

Xout1         vss vdd qn1                         q1            INVx1_ASAP7_75t_R
Xout2         vss vdd qn2                         q2            INVx1_ASAP7_75t_R
Xout3         vss vdd qn3                         q3            INVx1_ASAP7_75t_R
Xout4         vss vdd qn4                         q4            INVx1_ASAP7_75t_R
Xout5         vss vdd qn5                         q5            INVx1_ASAP7_75t_R
Xout6         vss vdd qn6                         q6            INVx1_ASAP7_75t_R
Xout7         vss vdd qn7                         q7            INVx1_ASAP7_75t_R
Xout8         vss vdd qn8                         q8            INVx1_ASAP7_75t_R
Xout9         vss vdd qn9                         q9            INVx1_ASAP7_75t_R
Xout10        vss vdd qn10                        q10           INVx1_ASAP7_75t_R
Xout11        vss vdd qn11                        q11           INVx1_ASAP7_75t_R
Xout12        vss vdd qn12                        q12           INVx1_ASAP7_75t_R
Xout13        vss vdd qn13                        q13           INVx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Data net loads
* ------------------------------------------------------------------------------
* The clock net carries thirteen clock pins of 2+2 fins. An INVx8 input (24+24
* fins) stands in for the twelve that a data net lacks beside its D pin.
Xload1        vss vdd data1                       nc_load1      INVx8_ASAP7_75t_R
Xload2        vss vdd data2                       nc_load2      INVx8_ASAP7_75t_R
Xload3        vss vdd data3                       nc_load3      INVx8_ASAP7_75t_R
Xload4        vss vdd data4                       nc_load4      INVx8_ASAP7_75t_R
Xload5        vss vdd data5                       nc_load5      INVx8_ASAP7_75t_R
Xload6        vss vdd data6                       nc_load6      INVx8_ASAP7_75t_R
Xload7        vss vdd data7                       nc_load7      INVx8_ASAP7_75t_R
Xload8        vss vdd data8                       nc_load8      INVx8_ASAP7_75t_R
Xload9        vss vdd data9                       nc_load9      INVx8_ASAP7_75t_R
Xload10       vss vdd data10                      nc_load10     INVx8_ASAP7_75t_R
Xload11       vss vdd data11                      nc_load11     INVx8_ASAP7_75t_R
Xload12       vss vdd data12                      nc_load12     INVx8_ASAP7_75t_R
Xload13       vss vdd data13                      nc_load13     INVx8_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_clock       clock     vss {cw}
Cw_data1       data1     vss {cw}
Cw_data2       data2     vss {cw}
Cw_data3       data3     vss {cw}
Cw_data4       data4     vss {cw}
Cw_data5       data5     vss {cw}
Cw_data6       data6     vss {cw}
Cw_data7       data7     vss {cw}
Cw_data8       data8     vss {cw}
Cw_data9       data9     vss {cw}
Cw_data10      data10    vss {cw}
Cw_data11      data11    vss {cw}
Cw_data12      data12    vss {cw}
Cw_data13      data13    vss {cw}
Cw_qn1         qn1       vss {cw}
Cw_qn2         qn2       vss {cw}
Cw_qn3         qn3       vss {cw}
Cw_qn4         qn4       vss {cw}
Cw_qn5         qn5       vss {cw}
Cw_qn6         qn6       vss {cw}
Cw_qn7         qn7       vss {cw}
Cw_qn8         qn8       vss {cw}
Cw_qn9         qn9       vss {cw}
Cw_qn10        qn10      vss {cw}
Cw_qn11        qn11      vss {cw}
Cw_qn12        qn12      vss {cw}
Cw_qn13        qn13      vss {cw}
Cw_q1          q1        vss {cw}
Cw_q2          q2        vss {cw}
Cw_q3          q3        vss {cw}
Cw_q4          q4        vss {cw}
Cw_q5          q5        vss {cw}
Cw_q6          q6        vss {cw}
Cw_q7          q7        vss {cw}
Cw_q8          q8        vss {cw}
Cw_q9          q9        vss {cw}
Cw_q10         q10       vss {cw}
Cw_q11         q11       vss {cw}
Cw_q12         q12       vss {cw}
Cw_q13         q13       vss {cw}
Cw_nc_load1    nc_load1  vss {cw}
Cw_nc_load2    nc_load2  vss {cw}
Cw_nc_load3    nc_load3  vss {cw}
Cw_nc_load4    nc_load4  vss {cw}
Cw_nc_load5    nc_load5  vss {cw}
Cw_nc_load6    nc_load6  vss {cw}
Cw_nc_load7    nc_load7  vss {cw}
Cw_nc_load8    nc_load8  vss {cw}
Cw_nc_load9    nc_load9  vss {cw}
Cw_nc_load10   nc_load10 vss {cw}
Cw_nc_load11   nc_load11 vss {cw}
Cw_nc_load12   nc_load12 vss {cw}
Cw_nc_load13   nc_load13 vss {cw}
.ends tapsamp
