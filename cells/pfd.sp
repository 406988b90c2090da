* ==============================================================================
* pfd.sp : tri-state phase-frequency detector with retimed enable
* ==============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Phase flip-flops
* ------------------------------------------------------------------------------
* D is tied low and SETN clears, so QN is the active-high output.
Xff_up       vss vdd ref vss vdd set_n up_q      DFFASRHQNx1_ASAP7_75t_R
Xff_dn       vss vdd fb  vss vdd set_n dn_q      DFFASRHQNx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------
* The twin flip-flop on fb gives fb the same clock load as ref. A low en
* resets both at once, so that enable_n is high at the DC point and the clear
* holds the phase flip-flops. A static clock otherwise leaves every latch here
* without a defined state, which gmin stepping under KLU cannot resolve.
* Only the rising enable is retimed. That is harmless, because en falls only
* when the logic restarts or clears the loop.
Xff_en       vss vdd ref en  en  vdd enable_n    DFFASRHQNx1_ASAP7_75t_R
Xff_twin     vss vdd fb  en  en  vdd twin_n      DFFASRHQNx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
* The delay chain sets the shortest up and dn pulse, which must outlast the
* pump switch edges to avoid a dead zone. The twin gate takes the flip-flop
* outputs on swapped pins, so that up_q and dn_q carry equal loads.
Xclear       vss vdd enable_n up_q dn_q clear_n  AOI21x1_ASAP7_75t_R
Xclear_twin  vss vdd enable_n dn_q up_q twin_clear AOI21x1_ASAP7_75t_R
Xdelay1      vss vdd clear_n  delay1             INVx1_ASAP7_75t_R
Xdelay2      vss vdd delay1   delay2             INVx1_ASAP7_75t_R
Xdelay3      vss vdd delay2   delay3             INVx1_ASAP7_75t_R
Xdelay4      vss vdd delay3   set_n              INVx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------
* set_n also blanks both outputs, so a pulse ends as the clear starts and the
* slow clear-to-output path of the flip-flop stays out of the overlap. The
* flip-flops have cleared before set_n rises again.
Xup_gate     vss vdd up_q set_n up_g             NAND2x1_ASAP7_75t_R
Xdn_gate     vss vdd dn_q set_n dn_g             NAND2x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Complementary outputs
* ------------------------------------------------------------------------------
* Each side splits into an inverter and an always-on transmission gate, then
* drives its pair of pump switches through equal inverters. The gate is sized
* (one NMOS fin, two PMOS fins) to match the inverter delay, because any skew
* between a signal and its complement shows up in the pump as static phase
* error.
Xup_split    vss vdd up_g up_inv                 INVx1_ASAP7_75t_R
Nup_pass_n   up_g  vdd up_pass vss  nmos_rvt l=20n nfin=1 delvtrand={dvt(1)}
Nup_pass_p   up_g  vss up_pass vdd  pmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Xup_drv      vss vdd up_pass up                  INVx2_ASAP7_75t_R
Xupb_drv     vss vdd up_inv  upb                 INVx2_ASAP7_75t_R

Xdn_split    vss vdd dn_g dn_inv                 INVx1_ASAP7_75t_R
Ndn_pass_n   dn_g  vdd dn_pass vss  nmos_rvt l=20n nfin=1 delvtrand={dvt(1)}
Ndn_pass_p   dn_g  vss dn_pass vdd  pmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Xdn_drv      vss vdd dn_pass dn                  INVx2_ASAP7_75t_R
Xdnb_drv     vss vdd dn_inv  dnb                 INVx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_upq       up_q     vss {cw}
Cw_dnq       dn_q     vss {cw}
Cw_enn       enable_n vss {cw}
Cw_twin      twin_n   vss {cw}
Cw_clearn    clear_n  vss {cw}
Cw_twinclr   twin_clear vss {cw}
Cw_delay1    delay1   vss {cw}
Cw_delay2    delay2   vss {cw}
Cw_delay3    delay3   vss {cw}
Cw_setn      set_n    vss {cw}
Cw_upg       up_g     vss {cw}
Cw_dng       dn_g     vss {cw}
Cw_upinv     up_inv   vss {cw}
Cw_uppass    up_pass  vss {cw}
Cw_dninv     dn_inv   vss {cw}
Cw_dnpass    dn_pass  vss {cw}
Cw_up        up       vss {cw}
Cw_upb       upb      vss {cw}
Cw_dn        dn       vss {cw}
Cw_dnb       dnb      vss {cw}
.ends pfd
