* ==============================================================================
* bias.sp : regulated V-to-I, stage and pump bias, window
* ==============================================================================
.subckt bias vctrl en vbn vbp icp vlo vhi vdd vss

* Enable
Npen enb en  vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
Nnen enb en  vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* Reference current
* Only the tail and the floor use it, so its supply dependence is harmless.
Rref vdd nref {40k*rspread}                                           $ about 10 uA
Nref nref nref vss vss nmos_lvt nfin=2 l=40n delvtrand={dvt(2)}
Nrof nref enb  vss vss nmos_lvt nfin=2       delvtrand={dvt(2)}       $ reference off when disabled
Nrfp pref nref vss vss nmos_lvt nfin=2 l=40n delvtrand={dvt(2)}
Npref pref pref vdd vdd pmos_lvt nfin=2 l=40n delvtrand={dvt(2)}

* Error amplifier
* PMOS pair because vctrl sits at 0.2 to 0.35 V. vbp is its output, so the
* stage gates are the dominant pole.
Ntail tail pref vdd  vdd pmos_lvt  nfin=6 l=40n delvtrand={dvt(6)}    $ 30 uA tail
Nina  vbp  vctrl tail vdd pmos_slvt nfin=20      delvtrand={dvt(20)}  $ weak inversion, low Vsg
Ninb  mir  src  tail vdd pmos_slvt nfin=20      delvtrand={dvt(20)}
Nlda  mir  mir  vss  vss nmos_lvt  nfin=4 l=40n delvtrand={dvt(4)}
Nldb  vbp  mir  vss  vss nmos_lvt  nfin=4 l=40n delvtrand={dvt(4)}

* V-to-I master
* The amplifier holds src at vctrl, so the master carries vctrl/R plus the
* sink below. The floor is set by the amplifier instead: its output cannot
* rise above the tail node, so at vctrl = 0 the master still carries about
* 45% of its vhi current (DC sweep at typical).
Nmas src vbp vdd vdd pmos_slvt nfin=10 l=40n delvtrand={dvt(10)}      $ 1/8 of a stage's starving device
Rdeg src vss {3.5k*rspread}
Nflr src nref vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt(1)}        $ sinks about 5 uA from src

* NMOS stage bias
Ncpn vbn vbp vdd vdd pmos_slvt nfin=10 l=40n delvtrand={dvt(10)}      $ copy of the master current
Ndio vbn vbn vss vss nmos_slvt nfin=6  l=40n delvtrand={dvt(6)}       $ 1/8 of a stage's starving device
Nbnof vbn enb vss vss nmos_lvt nfin=4 delvtrand={dvt(4)}
Nbpof vbp en  vdd vdd pmos_lvt nfin=4 delvtrand={dvt(4)}

* Pump bias
Ncpp icp vbp vdd vdd pmos_slvt nfin=4 l=40n delvtrand={dvt(4)}        $ 0.4 of the master current

* Bias decoupling
* Both rails of the line kick these nets on every edge.
Cbp vbp vdd {300f*cspread}
Cbn vbn vss {300f*cspread}

* Control window
* Taps of a string across the supply, so the window is a fixed share of vdd/R.
Rtop vdd vhi {3.7k*rspread}
Rmid vhi vlo {1.3k*rspread}
Rbot vlo vss {2k*rspread}

* Wire load
Cw_enb  enb  vss {cw}
Cw_nref nref vss {cw}
Cw_pref pref vss {cw}
Cw_tail tail vss {cw}
Cw_mir  mir  vss {cw}
Cw_src  src  vss {cw}
Cw_vbp  vbp  vss {cw}
Cw_vbn  vbn  vss {cw}
Cw_icp  icp  vss {cw}
Cw_vlo  vlo  vss {cw}
Cw_vhi  vhi  vss {cw}
.ends bias
