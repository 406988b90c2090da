* ==============================================================================
* refdet.sp : reference-activity detector and hold of x
* ==============================================================================
.subckt refdet ref_buf ref_lost x vdd vss

* ------------------------------------------------------------------------------
* Edge window
* ------------------------------------------------------------------------------
* Three slow inverters give late_b, which stays high for a short window after
* each rising edge of ref_buf. A reference held high or low opens no window.
Nd1_n   d1       ref_buf  vss    vss  nmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}   $ slow and a light load on ref_buf
Nd1_p   d1       ref_buf  vdd    vdd  pmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}
Nd2_n   d2       d1       vss    vss  nmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}
Nd2_p   d2       d1       vdd    vdd  pmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}
Nd3_n   late_b   d2       vss    vss  nmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}
Nd3_p   late_b   d2       vdd    vdd  pmos_rvt  nfin=1  l=20n delvtrand={dvt(1)}
Cd1     d1       vss      {3f*cspread}                                             $ window near 150 ps, inside the 450 ps high time at 667 MHz
Cd2     d2       vss      {3f*cspread}
Cd3     late_b   vss      {3f*cspread}

* ------------------------------------------------------------------------------
* Timer
* ------------------------------------------------------------------------------
* The resistor charges the timer towards vdd, and every window empties it. The
* trip near half of vdd then comes about 0.7 RC after the last edge, for any
* supply.
Rtimer  vdd      timer    {500k*rspread}                                           $ RC of 25 ns, trip 11 to 26 ns over corners
Ctimer  timer    vss      {50f*cspread}                                            $ small, so one window empties it
Nclr_a  timer    ref_buf  clear  vss  nmos_rvt  nfin=12 l=20n delvtrand={dvt(12)}  $ empties the timer from vdd in one window, low leakage at 125 C
Nclr_b  clear    late_b   vss    vss  nmos_lvt  nfin=12 l=20n delvtrand={dvt(12)}  $ same drive as the device above

* ------------------------------------------------------------------------------
* Output and hold
* ------------------------------------------------------------------------------
Ni1_n   lost_b   timer    vss    vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ trip near vdd/2 on the slow timer ramp
Ni1_p   lost_b   timer    vdd    vdd  pmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}
Ni2_n   ref_lost lost_b   vss    vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ drives the hold gate and the logic input
Ni2_p   ref_lost lost_b   vdd    vdd  pmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}

* With every combiner window closed, the hold device alone defines x and puts
* clk_out at vdd. Its drain is the only load that it adds to x.
Nhold   x        ref_lost vss    vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ holds x against leakage only, small drain on x

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_d1     d1       vss {cw}
Cw_d2     d2       vss {cw}
Cw_late_b late_b   vss {cw}
Cw_timer  timer    vss {cw}
Cw_clear  clear    vss {cw}
Cw_lost_b lost_b   vss {cw}
Cw_lost   ref_lost vss {cw}
.ends refdet
