* ==============================================================================
* tapsamp_ff.sp : tap sampler flip-flop, static C2MOS master and slave
* ==============================================================================
.subckt tapsamp_ff data clock clock_b q vdd vss

* ------------------------------------------------------------------------------
* Master and slave
* ------------------------------------------------------------------------------
* A C2MOS master open while clock is low feeds a C2MOS slave open while clock
* is high. The master inverts the data and the slave inverts it back, so q
* follows data, and the slave's weak keeper holds q static between edges.
* The master keeper is an inverter behind a transmission gate that conducts
* only while the master is closed. At the DC point clock is low, so the
* master is then a plain inverter. A weak keeper there, or a C2MOS keeper with
* its floating stack node, left the whole IP without a DC point under KLU.
Nmd_p     mp       data     vdd    vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}     $ 4 fins against 3 NMOS, so m rises about as fast as it falls
Nmc_p     m        clock    mp     vdd  pmos_rvt nfin=4  l=20n delvtrand={dvt(4)}     $ same
Nmc_n     m        clock_b  mn     vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}     $ speed of m sets the sampling instant
Nmd_n     mn       data     vss    vss  nmos_rvt nfin=3  l=20n delvtrand={dvt(3)}     $ same
Nmf_n     mi       m        vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ minimum, drives the keeper and slave
Nmf_p     mi       m        vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ minimum
Nmki_n    mk       mi       vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ holds m only, no fight with the stack
Nmki_p    mk       mi       vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ same
Nmkt_n    m        clock    mk     vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ same
Nmkt_p    m        clock_b  mk     vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}     $ same
Nsd_p     sp       mi       vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ overpowers the 80 nm keeper at ss
Nsc_p     s        clock_b  sp     vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ same
Nsc_n     s        clock    sn     vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ same as the PMOS side
Nsd_n     sn       mi       vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ same
Nsf_n     q        s        vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ drives q into the logic
Nsf_p     q        s        vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}     $ same
Nsk_n     s        q        vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}     $ weak keeper, long so that the stack wins
Nsk_p     s        q        vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}     $ same

* ------------------------------------------------------------------------------
* Node capacitance
* ------------------------------------------------------------------------------
* The OSDI model has no Newton limiting, so every latch node carries about
* 1 fF in all. m takes less, because its own gates and drains bring the rest
* and its charge time sets the sampling instant.
Cm        m        vss {0.5f*cspread}
Cmi       mi       vss {1f*cspread}
Cs        s        vss {1f*cspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_mp     mp       vss {cw}
Cw_mn     mn       vss {cw}
Cw_m      m        vss {cw}
Cw_mi     mi       vss {cw}
Cw_mk     mk       vss {cw}
Cw_sp     sp       vss {cw}
Cw_sn     sn       vss {cw}
Cw_s      s        vss {cw}
Cw_q      q        vss {cw}
.ends tapsamp_ff
