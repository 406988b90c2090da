* ==============================================================================
* vcdl_stage.sp : current-starved delay stage, 3-bit switched load
* ==============================================================================
.subckt vcdl_stage in out vbn vbp band0 band1 band2 vdd vss

* First inverter
Nps1 ps1 vbp   vdd vdd pmos_slvt nfin=160 l=40n delvtrand={dvt(160)}  $ starving, 4x the vbp diode, doubled for spacing
Npi1 mid in    ps1 vdd pmos_slvt nfin=240       delvtrand={dvt(240)}  $ switch, 3x the starving drive so it never limits
Nni1 mid in    ns1 vss nmos_slvt nfin=144       delvtrand={dvt(144)}  $ switch, 3x the starving drive so it never limits
Nns1 ns1 vbn   vss vss nmos_slvt nfin=96  l=40n delvtrand={dvt(96)}   $ starving, 4x the vbn diode, doubled for spacing
C1   mid vss {90f*cspread}                                            $ fixed load, sets band 0
Nbm0 mid band0 cm0 vss nmos_slvt nfin=32        delvtrand={dvt(32)}   $ band switches, fins follow the load
Nbm1 mid band1 cm1 vss nmos_slvt nfin=64        delvtrand={dvt(64)}
Nbm2 mid band2 cm2 vss nmos_slvt nfin=128       delvtrand={dvt(128)}
Cm0  cm0 vss {52f*cspread}                                            $ binary band loads, step below the window ratio
Cm1  cm1 vss {104f*cspread}
Cm2  cm2 vss {208f*cspread}

* Second inverter
Nps2 ps2 vbp   vdd vdd pmos_slvt nfin=160 l=40n delvtrand={dvt(160)}
Npi2 out mid   ps2 vdd pmos_slvt nfin=240       delvtrand={dvt(240)}
Nni2 out mid   ns2 vss nmos_slvt nfin=144       delvtrand={dvt(144)}
Nns2 ns2 vbn   vss vss nmos_slvt nfin=96  l=40n delvtrand={dvt(96)}
C2   out vss {90f*cspread}
Nbo0 out band0 co0 vss nmos_slvt nfin=32        delvtrand={dvt(32)}
Nbo1 out band1 co1 vss nmos_slvt nfin=64        delvtrand={dvt(64)}
Nbo2 out band2 co2 vss nmos_slvt nfin=128       delvtrand={dvt(128)}
Co0  co0 vss {52f*cspread}
Co1  co1 vss {104f*cspread}
Co2  co2 vss {208f*cspread}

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
