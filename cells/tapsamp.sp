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
* A C2MOS master open while clock is low feeds a C2MOS slave open while clock
* is high. The master inverts the data and the slave inverts it back, so q[k]
* is tap k, and the slave's weak keeper holds q static between edges.
* The master keeper is an inverter behind a transmission gate that conducts
* only while the master is closed. At the DC point clock is low, so the
* master is then a plain inverter. A weak keeper there, or a C2MOS keeper with
* its floating stack node, left the whole IP without a DC point under KLU.
* Bits 2 to 13 repeat bit 1 device for device.

* Bit 1
Nmd_p1    mp1      data1    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}        $ 4 fins against 3 NMOS, so m rises about as fast as it falls
Nmc_p1    m1       clock    mp1    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}        $ same
Nmc_n1    m1       clock_b  mn1    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}        $ speed of m sets the sampling instant
Nmd_n1    mn1      data1    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}        $ same
Nmf_n1    mi1      m1       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ minimum, drives the keeper and slave
Nmf_p1    mi1      m1       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ minimum
Nmki_n1   mk1      mi1      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ holds m only, no fight with the stack
Nmki_p1   mk1      mi1      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ same
Nmkt_n1   m1       clock    mk1    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ same
Nmkt_p1   m1       clock_b  mk1    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}        $ same
Nsd_p1    sp1      mi1      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ overpowers the 80 nm keeper at ss
Nsc_p1    s1       clock_b  sp1    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ same
Nsc_n1    s1       clock    sn1    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ same as the PMOS side
Nsd_n1    sn1      mi1      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ same
Nsf_n1    q1       s1       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ drives q into the logic
Nsf_p1    q1       s1       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}        $ same
Nsk_n1    s1       q1       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}        $ weak keeper, long so that the stack wins
Nsk_p1    s1       q1       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}        $ same

* Bit 2
Nmd_p2    mp2      data2    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p2    m2       clock    mp2    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n2    m2       clock_b  mn2    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n2    mn2      data2    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n2    mi2      m2       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p2    mi2      m2       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n2   mk2      mi2      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p2   mk2      mi2      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n2   m2       clock    mk2    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p2   m2       clock_b  mk2    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p2    sp2      mi2      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p2    s2       clock_b  sp2    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n2    s2       clock    sn2    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n2    sn2      mi2      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n2    q2       s2       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p2    q2       s2       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n2    s2       q2       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p2    s2       q2       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 3
Nmd_p3    mp3      data3    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p3    m3       clock    mp3    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n3    m3       clock_b  mn3    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n3    mn3      data3    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n3    mi3      m3       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p3    mi3      m3       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n3   mk3      mi3      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p3   mk3      mi3      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n3   m3       clock    mk3    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p3   m3       clock_b  mk3    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p3    sp3      mi3      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p3    s3       clock_b  sp3    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n3    s3       clock    sn3    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n3    sn3      mi3      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n3    q3       s3       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p3    q3       s3       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n3    s3       q3       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p3    s3       q3       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 4
Nmd_p4    mp4      data4    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p4    m4       clock    mp4    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n4    m4       clock_b  mn4    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n4    mn4      data4    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n4    mi4      m4       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p4    mi4      m4       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n4   mk4      mi4      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p4   mk4      mi4      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n4   m4       clock    mk4    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p4   m4       clock_b  mk4    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p4    sp4      mi4      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p4    s4       clock_b  sp4    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n4    s4       clock    sn4    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n4    sn4      mi4      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n4    q4       s4       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p4    q4       s4       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n4    s4       q4       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p4    s4       q4       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 5
Nmd_p5    mp5      data5    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p5    m5       clock    mp5    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n5    m5       clock_b  mn5    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n5    mn5      data5    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n5    mi5      m5       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p5    mi5      m5       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n5   mk5      mi5      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p5   mk5      mi5      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n5   m5       clock    mk5    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p5   m5       clock_b  mk5    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p5    sp5      mi5      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p5    s5       clock_b  sp5    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n5    s5       clock    sn5    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n5    sn5      mi5      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n5    q5       s5       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p5    q5       s5       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n5    s5       q5       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p5    s5       q5       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 6
Nmd_p6    mp6      data6    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p6    m6       clock    mp6    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n6    m6       clock_b  mn6    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n6    mn6      data6    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n6    mi6      m6       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p6    mi6      m6       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n6   mk6      mi6      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p6   mk6      mi6      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n6   m6       clock    mk6    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p6   m6       clock_b  mk6    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p6    sp6      mi6      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p6    s6       clock_b  sp6    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n6    s6       clock    sn6    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n6    sn6      mi6      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n6    q6       s6       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p6    q6       s6       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n6    s6       q6       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p6    s6       q6       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 7
Nmd_p7    mp7      data7    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p7    m7       clock    mp7    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n7    m7       clock_b  mn7    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n7    mn7      data7    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n7    mi7      m7       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p7    mi7      m7       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n7   mk7      mi7      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p7   mk7      mi7      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n7   m7       clock    mk7    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p7   m7       clock_b  mk7    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p7    sp7      mi7      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p7    s7       clock_b  sp7    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n7    s7       clock    sn7    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n7    sn7      mi7      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n7    q7       s7       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p7    q7       s7       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n7    s7       q7       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p7    s7       q7       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 8
Nmd_p8    mp8      data8    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p8    m8       clock    mp8    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n8    m8       clock_b  mn8    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n8    mn8      data8    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n8    mi8      m8       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p8    mi8      m8       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n8   mk8      mi8      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p8   mk8      mi8      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n8   m8       clock    mk8    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p8   m8       clock_b  mk8    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p8    sp8      mi8      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p8    s8       clock_b  sp8    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n8    s8       clock    sn8    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n8    sn8      mi8      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n8    q8       s8       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p8    q8       s8       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n8    s8       q8       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p8    s8       q8       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 9
Nmd_p9    mp9      data9    vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p9    m9       clock    mp9    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n9    m9       clock_b  mn9    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n9    mn9      data9    vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n9    mi9      m9       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p9    mi9      m9       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n9   mk9      mi9      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p9   mk9      mi9      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n9   m9       clock    mk9    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p9   m9       clock_b  mk9    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p9    sp9      mi9      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p9    s9       clock_b  sp9    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n9    s9       clock    sn9    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n9    sn9      mi9      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n9    q9       s9       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p9    q9       s9       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n9    s9       q9       vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p9    s9       q9       vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 10
Nmd_p10   mp10     data10   vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p10   m10      clock    mp10   vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n10   m10      clock_b  mn10   vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n10   mn10     data10   vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n10   mi10     m10      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p10   mi10     m10      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n10  mk10     mi10     vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p10  mk10     mi10     vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n10  m10      clock    mk10   vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p10  m10      clock_b  mk10   vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p10   sp10     mi10     vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p10   s10      clock_b  sp10   vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n10   s10      clock    sn10   vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n10   sn10     mi10     vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n10   q10      s10      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p10   q10      s10      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n10   s10      q10      vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p10   s10      q10      vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 11
Nmd_p11   mp11     data11   vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p11   m11      clock    mp11   vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n11   m11      clock_b  mn11   vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n11   mn11     data11   vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n11   mi11     m11      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p11   mi11     m11      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n11  mk11     mi11     vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p11  mk11     mi11     vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n11  m11      clock    mk11   vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p11  m11      clock_b  mk11   vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p11   sp11     mi11     vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p11   s11      clock_b  sp11   vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n11   s11      clock    sn11   vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n11   sn11     mi11     vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n11   q11      s11      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p11   q11      s11      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n11   s11      q11      vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p11   s11      q11      vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 12
Nmd_p12   mp12     data12   vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p12   m12      clock    mp12   vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n12   m12      clock_b  mn12   vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n12   mn12     data12   vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n12   mi12     m12      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p12   mi12     m12      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n12  mk12     mi12     vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p12  mk12     mi12     vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n12  m12      clock    mk12   vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p12  m12      clock_b  mk12   vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p12   sp12     mi12     vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p12   s12      clock_b  sp12   vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n12   s12      clock    sn12   vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n12   sn12     mi12     vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n12   q12      s12      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p12   q12      s12      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n12   s12      q12      vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p12   s12      q12      vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* Bit 13
Nmd_p13   mp13     data13   vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_p13   m13      clock    mp13   vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}
Nmc_n13   m13      clock_b  mn13   vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmd_n13   mn13     data13   vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}
Nmf_n13   mi13     m13      vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmf_p13   mi13     m13      vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_n13  mk13     mi13     vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmki_p13  mk13     mi13     vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_n13  m13      clock    mk13   vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nmkt_p13  m13      clock_b  mk13   vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nsd_p13   sp13     mi13     vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_p13   s13      clock_b  sp13   vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsc_n13   s13      clock    sn13   vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsd_n13   sn13     mi13     vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_n13   q13      s13      vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsf_p13   q13      s13      vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}
Nsk_n13   s13      q13      vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}
Nsk_p13   s13      q13      vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}

* ------------------------------------------------------------------------------
* Node capacitance
* ------------------------------------------------------------------------------
* The OSDI model has no Newton limiting, so every latch node carries about
* 1 fF in all. m takes less, because its own gates and drains bring the rest
* and its charge time sets the sampling instant.
Cm1    m1    vss {0.5f*cspread}
Cmi1   mi1   vss {1f*cspread}
Cs1    s1    vss {1f*cspread}
Cm2    m2    vss {0.5f*cspread}
Cmi2   mi2   vss {1f*cspread}
Cs2    s2    vss {1f*cspread}
Cm3    m3    vss {0.5f*cspread}
Cmi3   mi3   vss {1f*cspread}
Cs3    s3    vss {1f*cspread}
Cm4    m4    vss {0.5f*cspread}
Cmi4   mi4   vss {1f*cspread}
Cs4    s4    vss {1f*cspread}
Cm5    m5    vss {0.5f*cspread}
Cmi5   mi5   vss {1f*cspread}
Cs5    s5    vss {1f*cspread}
Cm6    m6    vss {0.5f*cspread}
Cmi6   mi6   vss {1f*cspread}
Cs6    s6    vss {1f*cspread}
Cm7    m7    vss {0.5f*cspread}
Cmi7   mi7   vss {1f*cspread}
Cs7    s7    vss {1f*cspread}
Cm8    m8    vss {0.5f*cspread}
Cmi8   mi8   vss {1f*cspread}
Cs8    s8    vss {1f*cspread}
Cm9    m9    vss {0.5f*cspread}
Cmi9   mi9   vss {1f*cspread}
Cs9    s9    vss {1f*cspread}
Cm10   m10   vss {0.5f*cspread}
Cmi10  mi10  vss {1f*cspread}
Cs10   s10   vss {1f*cspread}
Cm11   m11   vss {0.5f*cspread}
Cmi11  mi11  vss {1f*cspread}
Cs11   s11   vss {1f*cspread}
Cm12   m12   vss {0.5f*cspread}
Cmi12  mi12  vss {1f*cspread}
Cs12   s12   vss {1f*cspread}
Cm13   m13   vss {0.5f*cspread}
Cmi13  mi13  vss {1f*cspread}
Cs13   s13   vss {1f*cspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_clock_in  clock_in  vss {cw}
Cw_clock_n   clock_n   vss {cw}
Cw_clock     clock     vss {cw}
Cw_clock_b   clock_b   vss {cw}
Cw_data1     data1     vss {cw}
Cw_mp1       mp1       vss {cw}
Cw_mn1       mn1       vss {cw}
Cw_m1        m1        vss {cw}
Cw_mi1       mi1       vss {cw}
Cw_mk1       mk1       vss {cw}
Cw_sp1       sp1       vss {cw}
Cw_sn1       sn1       vss {cw}
Cw_s1        s1        vss {cw}
Cw_q1        q1        vss {cw}
Cw_data2     data2     vss {cw}
Cw_mp2       mp2       vss {cw}
Cw_mn2       mn2       vss {cw}
Cw_m2        m2        vss {cw}
Cw_mi2       mi2       vss {cw}
Cw_mk2       mk2       vss {cw}
Cw_sp2       sp2       vss {cw}
Cw_sn2       sn2       vss {cw}
Cw_s2        s2        vss {cw}
Cw_q2        q2        vss {cw}
Cw_data3     data3     vss {cw}
Cw_mp3       mp3       vss {cw}
Cw_mn3       mn3       vss {cw}
Cw_m3        m3        vss {cw}
Cw_mi3       mi3       vss {cw}
Cw_mk3       mk3       vss {cw}
Cw_sp3       sp3       vss {cw}
Cw_sn3       sn3       vss {cw}
Cw_s3        s3        vss {cw}
Cw_q3        q3        vss {cw}
Cw_data4     data4     vss {cw}
Cw_mp4       mp4       vss {cw}
Cw_mn4       mn4       vss {cw}
Cw_m4        m4        vss {cw}
Cw_mi4       mi4       vss {cw}
Cw_mk4       mk4       vss {cw}
Cw_sp4       sp4       vss {cw}
Cw_sn4       sn4       vss {cw}
Cw_s4        s4        vss {cw}
Cw_q4        q4        vss {cw}
Cw_data5     data5     vss {cw}
Cw_mp5       mp5       vss {cw}
Cw_mn5       mn5       vss {cw}
Cw_m5        m5        vss {cw}
Cw_mi5       mi5       vss {cw}
Cw_mk5       mk5       vss {cw}
Cw_sp5       sp5       vss {cw}
Cw_sn5       sn5       vss {cw}
Cw_s5        s5        vss {cw}
Cw_q5        q5        vss {cw}
Cw_data6     data6     vss {cw}
Cw_mp6       mp6       vss {cw}
Cw_mn6       mn6       vss {cw}
Cw_m6        m6        vss {cw}
Cw_mi6       mi6       vss {cw}
Cw_mk6       mk6       vss {cw}
Cw_sp6       sp6       vss {cw}
Cw_sn6       sn6       vss {cw}
Cw_s6        s6        vss {cw}
Cw_q6        q6        vss {cw}
Cw_data7     data7     vss {cw}
Cw_mp7       mp7       vss {cw}
Cw_mn7       mn7       vss {cw}
Cw_m7        m7        vss {cw}
Cw_mi7       mi7       vss {cw}
Cw_mk7       mk7       vss {cw}
Cw_sp7       sp7       vss {cw}
Cw_sn7       sn7       vss {cw}
Cw_s7        s7        vss {cw}
Cw_q7        q7        vss {cw}
Cw_data8     data8     vss {cw}
Cw_mp8       mp8       vss {cw}
Cw_mn8       mn8       vss {cw}
Cw_m8        m8        vss {cw}
Cw_mi8       mi8       vss {cw}
Cw_mk8       mk8       vss {cw}
Cw_sp8       sp8       vss {cw}
Cw_sn8       sn8       vss {cw}
Cw_s8        s8        vss {cw}
Cw_q8        q8        vss {cw}
Cw_data9     data9     vss {cw}
Cw_mp9       mp9       vss {cw}
Cw_mn9       mn9       vss {cw}
Cw_m9        m9        vss {cw}
Cw_mi9       mi9       vss {cw}
Cw_mk9       mk9       vss {cw}
Cw_sp9       sp9       vss {cw}
Cw_sn9       sn9       vss {cw}
Cw_s9        s9        vss {cw}
Cw_q9        q9        vss {cw}
Cw_data10    data10    vss {cw}
Cw_mp10      mp10      vss {cw}
Cw_mn10      mn10      vss {cw}
Cw_m10       m10       vss {cw}
Cw_mi10      mi10      vss {cw}
Cw_mk10      mk10      vss {cw}
Cw_sp10      sp10      vss {cw}
Cw_sn10      sn10      vss {cw}
Cw_s10       s10       vss {cw}
Cw_q10       q10       vss {cw}
Cw_data11    data11    vss {cw}
Cw_mp11      mp11      vss {cw}
Cw_mn11      mn11      vss {cw}
Cw_m11       m11       vss {cw}
Cw_mi11      mi11      vss {cw}
Cw_mk11      mk11      vss {cw}
Cw_sp11      sp11      vss {cw}
Cw_sn11      sn11      vss {cw}
Cw_s11       s11       vss {cw}
Cw_q11       q11       vss {cw}
Cw_data12    data12    vss {cw}
Cw_mp12      mp12      vss {cw}
Cw_mn12      mn12      vss {cw}
Cw_m12       m12       vss {cw}
Cw_mi12      mi12      vss {cw}
Cw_mk12      mk12      vss {cw}
Cw_sp12      sp12      vss {cw}
Cw_sn12      sn12      vss {cw}
Cw_s12       s12       vss {cw}
Cw_q12       q12       vss {cw}
Cw_data13    data13    vss {cw}
Cw_mp13      mp13      vss {cw}
Cw_mn13      mn13      vss {cw}
Cw_m13       m13       vss {cw}
Cw_mi13      mi13      vss {cw}
Cw_mk13      mk13      vss {cw}
Cw_sp13      sp13      vss {cw}
Cw_sn13      sn13      vss {cw}
Cw_s13       s13       vss {cw}
Cw_q13       q13       vss {cw}
.ends tapsamp
