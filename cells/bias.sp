* ==============================================================================
* bias.sp : V-to-I, stage and pump bias, control window
* ==============================================================================
.subckt bias vctrl en vbn vbp icp vlo vhi vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Npen   enb   en    vdd   vdd  pmos_lvt  nfin=2          delvtrand={dvt(2)}
Nnen   enb   en    vss   vss  nmos_lvt  nfin=2          delvtrand={dvt(2)}

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
Nrsw   rtop  enb   vdd   vdd  pmos_lvt  nfin=4          delvtrand={dvt(4)}
Rref   rtop  nref  {40k*rspread}                                                $ about 10 uA
Nref   nref  nref  vss   vss  nmos_lvt  nfin=2   l=40n  delvtrand={dvt(2)}
Nrof   nref  enb   vss   vss  nmos_lvt  nfin=2          delvtrand={dvt(2)}
Nrfp   pref  nref  vss   vss  nmos_lvt  nfin=2   l=40n  delvtrand={dvt(2)}
Npref  pref  pref  vdd   vdd  pmos_lvt  nfin=4   l=40n  delvtrand={dvt(4)}
Nprof  pref  en    vdd   vdd  pmos_lvt  nfin=1          delvtrand={dvt(1)}

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* Current-mirror OTA, so vg swings from near vss to near vdd and is the only
* high-impedance node. The gates on vg and Cvg set the dominant pole. The pair
* is low-threshold rather than super-low so that its drains stay clear of the
* load diodes at vlo, ss and 125 C. Every mirror is degenerated to cut its
* share of the offset.
Ntail  tail  pref  vdd   vdd  pmos_lvt  nfin=8   l=40n  delvtrand={dvt(8)}      $ 20 uA
Nina   ina   src   tail  vdd  pmos_lvt  nfin=256        delvtrand={dvt(256)}    $ offset, 1.9 mV a device
Ninb   inb   vctrl tail  vdd  pmos_lvt  nfin=256        delvtrand={dvt(256)}
Nlda   ina   ina   sla   vss  nmos_slvt nfin=128 l=40n  delvtrand={dvt(128)}
Nldb   inb   inb   slb   vss  nmos_slvt nfin=128 l=40n  delvtrand={dvt(128)}
Nmra   vg    ina   sma   vss  nmos_slvt nfin=128 l=40n  delvtrand={dvt(128)}
Nmrb   pm    inb   smb   vss  nmos_slvt nfin=128 l=40n  delvtrand={dvt(128)}
Rsla   sla   vss   {5k*rspread}
Rslb   slb   vss   {5k*rspread}
Rsma   sma   vss   {5k*rspread}
Rsmb   smb   vss   {5k*rspread}
Npmd   pm    pm    spd   vdd  pmos_lvt  nfin=64  l=40n  delvtrand={dvt(64)}
Npmo   vg    pm    spo   vdd  pmos_lvt  nfin=64  l=40n  delvtrand={dvt(64)}
Rspd   vdd   spd   {5k*rspread}
Rspo   vdd   spo   {5k*rspread}
Cvg    vg    vdd   {150f*cspread}
Nvgof  vg    en    vdd   vdd  pmos_lvt  nfin=2          delvtrand={dvt(2)}
Npmof  pm    en    vdd   vdd  pmos_lvt  nfin=1          delvtrand={dvt(1)}

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
* The amplifier holds src at vctrl, so the master carries vctrl/R. Rlift
* raises the master's drain to near vbn, so that the master and its copies
* work at about the same drain voltage. Master and copies are long and wide
* for matching. With slow devices hot at 0.665 V they leave saturation near
* vhi, and the copies then fall short (14 to 18% at vhi with fast passives).
Nmas   mdr   vg    vdd   vdd  pmos_slvt nfin=160 l=200n delvtrand={dvt(160)}
Rlift  mdr   src   {1.75k*rspread}
Rdeg   src   vss   {3.5k*rspread}

* ------------------------------------------------------------------------------
* NMOS stage bias
* ------------------------------------------------------------------------------
* The diode's drain sits one resistor drop below vbn, nearer the half-supply
* drain of a switching stage.
Ncpn   vbn   vg    vdd   vdd  pmos_slvt nfin=640 l=200n delvtrand={dvt(640)}    $ 4x the master, for the doubled stages
Ndio   ndr   vbn   vss   vss  nmos_slvt nfin=24  l=40n  delvtrand={dvt(24)}     $ 1/4 of a stage's starving device
Rndr   vbn   ndr   {420*rspread}

* ------------------------------------------------------------------------------
* Standby trickle
* ------------------------------------------------------------------------------
* With en low a few uA still run in both stage diodes. Each starving device
* then carries four times that, which holds every node of the line at its
* rail against the leakage of the switches. With the starving devices fully
* off the taps rose to 0.27 V within 60 ns at ss and 125 C, still climbing,
* and the blocks behind them drew over 1 mA. The trickle is doubled with
* the stages, whose switches leak twice as much.
Ntrn   trn   en    vdd   vdd  pmos_lvt  nfin=1          delvtrand={dvt(1)}
Rtrn   trn   vbn   {75k*rspread}                                                $ about 6 uA
Ntrp   trp   enb   vss   vss  nmos_lvt  nfin=1          delvtrand={dvt(1)}
Rtrp   vbp   trp   {75k*rspread}

* ------------------------------------------------------------------------------
* PMOS stage bias
* ------------------------------------------------------------------------------
Ncpx   mx    vg    vdd   vdd  pmos_slvt nfin=320 l=200n delvtrand={dvt(320)}    $ twice the master
Nmx    mx    mx    vss   vss  nmos_slvt nfin=96  l=200n delvtrand={dvt(96)}
Nmxof  mx    enb   vss   vss  nmos_lvt  nfin=1          delvtrand={dvt(1)}
Ncpp   vbp   mx    vss   vss  nmos_slvt nfin=192 l=200n delvtrand={dvt(192)}    $ 4x the master
Npdio  vbp   vbp   vdd   vdd  pmos_slvt nfin=40  l=40n  delvtrand={dvt(40)}     $ 1/4 of a stage's starving device

* ------------------------------------------------------------------------------
* Pump bias
* ------------------------------------------------------------------------------
Nicp   icp   vbp   vdd   vdd  pmos_slvt nfin=4   l=40n  delvtrand={dvt(4)}      $ 0.4 of the master current

* ------------------------------------------------------------------------------
* Bias decoupling
* ------------------------------------------------------------------------------
* Both rails of the line kick these nets on every edge.
Cbp    vbp   vdd   {300f*cspread}
Cbn    vbn   vss   {300f*cspread}

* ------------------------------------------------------------------------------
* Control window
* ------------------------------------------------------------------------------
* Taps of a switched string across the supply. Rtop is short by the switch's
* on-resistance at typical (76 ohm), so the taps stay within 0.8 mV of 0.25
* and 0.4714 of vdd at every corner. vlo sits at a quarter of vdd because with
* slow devices hot at 0.665 V and fast passives a band spans only 1.31:1 over
* a 1.65:1 window, where 10% overlap needs a window near 1.8:1.
Ndsw   dtop  enb   vdd   vdd  pmos_lvt  nfin=96         delvtrand={dvt(96)}
Rtop   dtop  vhi   {11.1k*rspread-76}
Rmid   vhi   vlo   {4.65k*rspread}
Rbot   vlo   vss   {5.25k*rspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_enb   enb   vss {cw}
Cw_rtop  rtop  vss {cw}
Cw_nref  nref  vss {cw}
Cw_pref  pref  vss {cw}
Cw_tail  tail  vss {cw}
Cw_ina   ina   vss {cw}
Cw_inb   inb   vss {cw}
Cw_sla   sla   vss {cw}
Cw_slb   slb   vss {cw}
Cw_sma   sma   vss {cw}
Cw_smb   smb   vss {cw}
Cw_pm    pm    vss {cw}
Cw_spd   spd   vss {cw}
Cw_spo   spo   vss {cw}
Cw_vg    vg    vss {cw}
Cw_mdr   mdr   vss {cw}
Cw_src   src   vss {cw}
Cw_ndr   ndr   vss {cw}
Cw_mx    mx    vss {cw}
Cw_vbn   vbn   vss {cw}
Cw_vbp   vbp   vss {cw}
Cw_icp   icp   vss {cw}
Cw_trn   trn   vss {cw}
Cw_trp   trp   vss {cw}
Cw_dtop  dtop  vss {cw}
Cw_vhi   vhi   vss {cw}
Cw_vlo   vlo   vss {cw}
.ends bias
