* ==============================================================================
* pfd.sp : tri-state phase-frequency detector with retimed enable
* ==============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Phase flip-flops
* ------------------------------------------------------------------------------
Xff_up       ref reset_n up_q   up_qn    vdd vss pfd_ff
Xff_dn       fb  reset_n dn_q   dn_qn    vdd vss pfd_ff

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------
* The twin flip-flop on fb gives fb the same load and pin states as ref. The
* logic holds en low out of lock, so that both are cleared at the DC point and
* enable_n holds the phase flip-flops clear. A flip-flop with a static clock
* and its clear released holds either state, which leaves no single operating
* point.
* Only the rising enable is retimed. That is harmless, because en falls only
* when the logic restarts or clears the loop. The small buffers keep the wide
* clock devices of these two flip-flops off the taps.
Xref_late    vss vdd ref ref_late                  HB1xp67_ASAP7_75t_R
Xfb_late     vss vdd fb  fb_late                   HB1xp67_ASAP7_75t_R
Xff_en       ref_late en enable enable_n vdd vss pfd_ff
Xff_twin     fb_late  en twin   twin_n   vdd vss pfd_ff

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
* The delay chain sets the shortest up and dn pulse, which must outlast the
* pump switch edges to avoid a dead zone. The twin gate takes the flip-flop
* outputs on swapped pins and the twin enable, so that up_q, dn_q, enable_n
* and twin_n carry equal loads.
Xclear       vss vdd enable_n up_q dn_q clear_n    AOI21x1_ASAP7_75t_R
Xclear_twin  vss vdd twin_n   dn_q up_q twin_clear AOI21x1_ASAP7_75t_R
Xdelay1      vss vdd clear_n  delay1                 INVx1_ASAP7_75t_R
Xdelay2      vss vdd delay1   reset_n                INVx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------
* reset_n also blanks both outputs, so a pulse ends as the clear starts and the
* slow clear-to-output path of the flip-flop stays out of the overlap. The
* flip-flops have cleared before reset_n rises again.
Xup_gate     vss vdd up_q reset_n up_g             NAND2x1_ASAP7_75t_R
Xdn_gate     vss vdd dn_q reset_n dn_g             NAND2x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Complementary outputs
* ------------------------------------------------------------------------------
* Each side splits into an inverter and an always-on transmission gate, then
* drives its pair of pump switches through equal inverters. The gate (two
* NMOS fins, three PMOS fins) matches the INVx2 delay, because any skew
* between a signal and its complement shows up in the pump as static phase
* error. Its threshold offsets give about 0.15 ps rms of skew from ref to fb
* at tt, against 0.29 ps with one and two fins.
Xup_split    vss vdd up_g up_inv                   INVx2_ASAP7_75t_R
Nup_pass_n   up_g  vdd up_pass vss  nmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Nup_pass_p   up_g  vss up_pass vdd  pmos_rvt l=20n nfin=3 delvtrand={dvt(3)}
Xup_drv      vss vdd up_pass up                    INVx2_ASAP7_75t_R
Xupb_drv     vss vdd up_inv  upb                   INVx2_ASAP7_75t_R

Xdn_split    vss vdd dn_g dn_inv                   INVx2_ASAP7_75t_R
Ndn_pass_n   dn_g  vdd dn_pass vss  nmos_rvt l=20n nfin=2 delvtrand={dvt(2)}
Ndn_pass_p   dn_g  vss dn_pass vdd  pmos_rvt l=20n nfin=3 delvtrand={dvt(3)}
Xdn_drv      vss vdd dn_pass dn                    INVx2_ASAP7_75t_R
Xdnb_drv     vss vdd dn_inv  dnb                   INVx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_reflate   ref_late   vss {cw}
Cw_fblate    fb_late    vss {cw}
Cw_clearn    clear_n    vss {cw}
Cw_twinclr   twin_clear vss {cw}
Cw_delay1    delay1     vss {cw}
Cw_resetn    reset_n    vss {cw}
Cw_upg       up_g       vss {cw}
Cw_dng       dn_g       vss {cw}
Cw_upinv     up_inv     vss {cw}
Cw_uppass    up_pass    vss {cw}
Cw_dninv     dn_inv     vss {cw}
Cw_dnpass    dn_pass    vss {cw}
Cw_up        up         vss {cw}
Cw_upb       upb        vss {cw}
Cw_dn        dn         vss {cw}
Cw_dnb       dnb        vss {cw}
.ends pfd
