* ==============================================================================
* tapsamp.sp : tap sampler, thirteen flip-flops on tap 0
* ==============================================================================
.subckt tapsamp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
Xclock        vss vdd tap0                        clock         BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
* QN is inverted once more, so q[k] is tap k itself at the rising tap-0 edge.
Xff1          vss vdd clock         tap1          qn1           DFFHQNx1_ASAP7_75t_R
Xff2          vss vdd clock         tap2          qn2           DFFHQNx1_ASAP7_75t_R
Xff3          vss vdd clock         tap3          qn3           DFFHQNx1_ASAP7_75t_R
Xff4          vss vdd clock         tap4          qn4           DFFHQNx1_ASAP7_75t_R
Xff5          vss vdd clock         tap5          qn5           DFFHQNx1_ASAP7_75t_R
Xff6          vss vdd clock         tap6          qn6           DFFHQNx1_ASAP7_75t_R
Xff7          vss vdd clock         tap7          qn7           DFFHQNx1_ASAP7_75t_R
Xff8          vss vdd clock         tap8          qn8           DFFHQNx1_ASAP7_75t_R
Xff9          vss vdd clock         tap9          qn9           DFFHQNx1_ASAP7_75t_R
Xff10         vss vdd clock         tap10         qn10          DFFHQNx1_ASAP7_75t_R
Xff11         vss vdd clock         tap11         qn11          DFFHQNx1_ASAP7_75t_R
Xff12         vss vdd clock         tap12         qn12          DFFHQNx1_ASAP7_75t_R
Xff13         vss vdd clock         tap13         qn13          DFFHQNx1_ASAP7_75t_R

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
* Tap load dummies
* ------------------------------------------------------------------------------
* Tap 0 gets a D pin of its own, and taps 1 to 13 get the clock buffer input,
* so that every tap of the line sees the same load and keeps the same delay.
Xdummy_ff0    vss vdd clock         tap0          dummy_qn0     DFFHQNx1_ASAP7_75t_R
Xdummy_buf1   vss vdd tap1                        dummy_clock1  BUFx2_ASAP7_75t_R
Xdummy_buf2   vss vdd tap2                        dummy_clock2  BUFx2_ASAP7_75t_R
Xdummy_buf3   vss vdd tap3                        dummy_clock3  BUFx2_ASAP7_75t_R
Xdummy_buf4   vss vdd tap4                        dummy_clock4  BUFx2_ASAP7_75t_R
Xdummy_buf5   vss vdd tap5                        dummy_clock5  BUFx2_ASAP7_75t_R
Xdummy_buf6   vss vdd tap6                        dummy_clock6  BUFx2_ASAP7_75t_R
Xdummy_buf7   vss vdd tap7                        dummy_clock7  BUFx2_ASAP7_75t_R
Xdummy_buf8   vss vdd tap8                        dummy_clock8  BUFx2_ASAP7_75t_R
Xdummy_buf9   vss vdd tap9                        dummy_clock9  BUFx2_ASAP7_75t_R
Xdummy_buf10  vss vdd tap10                       dummy_clock10 BUFx2_ASAP7_75t_R
Xdummy_buf11  vss vdd tap11                       dummy_clock11 BUFx2_ASAP7_75t_R
Xdummy_buf12  vss vdd tap12                       dummy_clock12 BUFx2_ASAP7_75t_R
Xdummy_buf13  vss vdd tap13                       dummy_clock13 BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_clock          clock           vss {cw}
Cw_qn1            qn1             vss {cw}
Cw_qn2            qn2             vss {cw}
Cw_qn3            qn3             vss {cw}
Cw_qn4            qn4             vss {cw}
Cw_qn5            qn5             vss {cw}
Cw_qn6            qn6             vss {cw}
Cw_qn7            qn7             vss {cw}
Cw_qn8            qn8             vss {cw}
Cw_qn9            qn9             vss {cw}
Cw_qn10           qn10            vss {cw}
Cw_qn11           qn11            vss {cw}
Cw_qn12           qn12            vss {cw}
Cw_qn13           qn13            vss {cw}
Cw_q1             q1              vss {cw}
Cw_q2             q2              vss {cw}
Cw_q3             q3              vss {cw}
Cw_q4             q4              vss {cw}
Cw_q5             q5              vss {cw}
Cw_q6             q6              vss {cw}
Cw_q7             q7              vss {cw}
Cw_q8             q8              vss {cw}
Cw_q9             q9              vss {cw}
Cw_q10            q10             vss {cw}
Cw_q11            q11             vss {cw}
Cw_q12            q12             vss {cw}
Cw_q13            q13             vss {cw}
Cw_dummy_qn0      dummy_qn0       vss {cw}
Cw_dummy_clock1   dummy_clock1    vss {cw}
Cw_dummy_clock2   dummy_clock2    vss {cw}
Cw_dummy_clock3   dummy_clock3    vss {cw}
Cw_dummy_clock4   dummy_clock4    vss {cw}
Cw_dummy_clock5   dummy_clock5    vss {cw}
Cw_dummy_clock6   dummy_clock6    vss {cw}
Cw_dummy_clock7   dummy_clock7    vss {cw}
Cw_dummy_clock8   dummy_clock8    vss {cw}
Cw_dummy_clock9   dummy_clock9    vss {cw}
Cw_dummy_clock10  dummy_clock10   vss {cw}
Cw_dummy_clock11  dummy_clock11   vss {cw}
Cw_dummy_clock12  dummy_clock12   vss {cw}
Cw_dummy_clock13  dummy_clock13   vss {cw}
.ends tapsamp
