* ==============================================================================
* vcdl_stage.sp : current-starved delay stage, 3-bit switched load
* ==============================================================================
.subckt vcdl_stage in out vbn vbp band0 band1 band2 vdd vss

* First inverter
Nps1 ps1 vbp   vdd vdd pmos_slvt nfin=80  l=40n delvtrand={dvt(80)}   $ starving, 8x the bias master
Npi1 mid in    ps1 vdd pmos_slvt nfin=120       delvtrand={dvt(120)}  $ switch, 3x the starving drive so it never limits
Nni1 mid in    ns1 vss nmos_slvt nfin=72        delvtrand={dvt(72)}   $ switch, 3x the starving drive so it never limits
Nns1 ns1 vbn   vss vss nmos_slvt nfin=48  l=40n delvtrand={dvt(48)}   $ starving, 8x the vbn diode
C1   mid vss {45f*cspread}                                            $ fixed load, sets band 0
Nbm0 mid band0 cm0 vss nmos_slvt nfin=16        delvtrand={dvt(16)}   $ band switches, fins follow the load
Nbm1 mid band1 cm1 vss nmos_slvt nfin=32        delvtrand={dvt(32)}
Nbm2 mid band2 cm2 vss nmos_slvt nfin=64        delvtrand={dvt(64)}
Cm0  cm0 vss {26f*cspread}                                            $ binary band loads, step below the window ratio
Cm1  cm1 vss {52f*cspread}
Cm2  cm2 vss {104f*cspread}

* Second inverter
Nps2 ps2 vbp   vdd vdd pmos_slvt nfin=80  l=40n delvtrand={dvt(80)}
Npi2 out mid   ps2 vdd pmos_slvt nfin=120       delvtrand={dvt(120)}
Nni2 out mid   ns2 vss nmos_slvt nfin=72        delvtrand={dvt(72)}
Nns2 ns2 vbn   vss vss nmos_slvt nfin=48  l=40n delvtrand={dvt(48)}
C2   out vss {45f*cspread}
Nbo0 out band0 co0 vss nmos_slvt nfin=16        delvtrand={dvt(16)}
Nbo1 out band1 co1 vss nmos_slvt nfin=32        delvtrand={dvt(32)}
Nbo2 out band2 co2 vss nmos_slvt nfin=64        delvtrand={dvt(64)}
Co0  co0 vss {26f*cspread}
Co1  co1 vss {52f*cspread}
Co2  co2 vss {104f*cspread}

* Wire load
Cw_mid mid vss {cw}
Cw_out out vss {cw}
Cw_ps1 ps1 vss {cw}
Cw_ns1 ns1 vss {cw}
Cw_ps2 ps2 vss {cw}
Cw_ns2 ns2 vss {cw}
Cw_cm0 cm0 vss {cw}
Cw_cm1 cm1 vss {cw}
Cw_cm2 cm2 vss {cw}
Cw_co0 co0 vss {cw}
Cw_co1 co1 vss {cw}
Cw_co2 co2 vss {cw}
.ends vcdl_stage
