* ==============================================================================
* pfd.sp : tri-state phase-frequency detector with retimed enable
* ==============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Phase flip-flops
* ------------------------------------------------------------------------------
* D is tied low and SETN clears, so QN is the active-high output. The set path
* of the kit flip-flop is faster than its reset path, which keeps the overlap
* short.
Xff_up       vss vdd ref vss vdd set_n up_q      DFFASRHQNx1_ASAP7_75t_R
Xff_dn       vss vdd fb  vss vdd set_n dn_q      DFFASRHQNx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------
* The twin flip-flop on fb gives fb the same clock load as ref.
Xff_en       vss vdd ref en  enable_n            DFFHQNx1_ASAP7_75t_R
Xff_twin     vss vdd fb  en twin_n               DFFHQNx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
* The two inverters hold the clear pulse past the slower flip-flop and widen
* the up and dn overlap past the pump switch edges, which removes the dead
* zone.
Xboth        vss vdd up_q dn_q both              AND2x2_ASAP7_75t_R
Xdelay1      vss vdd both     delay1             INVx1_ASAP7_75t_R
Xdelay2      vss vdd delay1   delay2             INVx1_ASAP7_75t_R
Xclear       vss vdd delay2 enable_n set_n       NOR2x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Complementary outputs
* ------------------------------------------------------------------------------
* Each side splits into an inverter and an always-on transmission gate, then
* drives its pair of pump switches through equal inverters. The gate is sized
* (one NMOS fin, two PMOS fins) so that its delay matches the inverter at all
* three corners within about 1.5 ps, because any skew between a signal and its
* complement shows up in the pump as static phase error.
Xup_split    vss vdd up_q up_inv                 INVx1_ASAP7_75t_R
Nup_pass_n   up_q  vdd up_pass vss  nmos_rvt l=20n nfin=1 delvtrand={dvt(1)}
Nup_pass_p   up_q  vss up_pass vdd  pmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Xup_drv      vss vdd up_inv  up                  INVx2_ASAP7_75t_R
Xupb_drv     vss vdd up_pass upb                 INVx2_ASAP7_75t_R

Xdn_split    vss vdd dn_q dn_inv                 INVx1_ASAP7_75t_R
Ndn_pass_n   dn_q  vdd dn_pass vss  nmos_rvt l=20n nfin=1 delvtrand={dvt(1)}
Ndn_pass_p   dn_q  vss dn_pass vdd  pmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Xdn_drv      vss vdd dn_inv  dn                  INVx2_ASAP7_75t_R
Xdnb_drv     vss vdd dn_pass dnb                 INVx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_upq       up_q     vss {cw}
Cw_dnq       dn_q     vss {cw}
Cw_enn       enable_n vss {cw}
Cw_twin      twin_n   vss {cw}
Cw_both      both     vss {cw}
Cw_delay1    delay1   vss {cw}
Cw_delay2    delay2   vss {cw}
Cw_setn      set_n    vss {cw}
Cw_upinv     up_inv   vss {cw}
Cw_uppass    up_pass  vss {cw}
Cw_dninv     dn_inv   vss {cw}
Cw_dnpass    dn_pass  vss {cw}
Cw_up        up       vss {cw}
Cw_upb       upb      vss {cw}
Cw_dn        dn       vss {cw}
Cw_dnb       dnb      vss {cw}
.ends pfd
