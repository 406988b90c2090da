* ==============================================================================
* cp.sp : matched current-steering charge pump with replica trim
* ==============================================================================

.subckt cp up upb dn dnb icp vctrl vdd vss

* ------------------------------------------------------------------------------
* Down current
* ------------------------------------------------------------------------------
Nbias         icp          icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}
Ndown         down_source  icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}  $ 1:1 with the diode
Ndown_out     vctrl        dn           down_source  vss  nmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Ndown_dummy   dummy        dnb          down_source  vss  nmos_slvt l=20n nfin=24 delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Up current
* ------------------------------------------------------------------------------
* An NMOS copy of icp feeds the PMOS diode, so the up source follows icp by
* construction. The copy alone gives 75% of the down current and the trim
* adds 0 to 25%. The trim needed moves by about 11% over the window and the
* corners, because of the output conductance of both sources, so its range is
* centred on that span rather than on zero.
Ncopy         up_bias      icp          vss          vss  nmos_slvt l=40n nfin=9  delvtrand={dvt(9)}
Nup_diode     up_bias      up_bias      vdd          vdd  pmos_slvt l=40n nfin=12 delvtrand={dvt(12)}
Nup           up_source    up_bias      vdd          vdd  pmos_slvt l=40n nfin=24 delvtrand={dvt(24)}  $ 2:1 with the diode
Nup_out       vctrl        upb          up_source    vdd  pmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Nup_dummy     dummy        up           up_source    vdd  pmos_slvt l=20n nfin=24 delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
Ntrim         up_bias      servo_out    trim_tail    vss  nmos_slvt l=40n nfin=3  delvtrand={dvt(3)}
Ntrim_limit   trim_tail    icp          vss          vss  nmos_slvt l=40n nfin=3  delvtrand={dvt(3)}   $ at most icp/8

* ------------------------------------------------------------------------------
* Replica pump
* ------------------------------------------------------------------------------
* Half scale, with both switches held on. The servo holds the node replica
* at vctrl, so the replica carries the up and down currents at the drain
* voltages of the main pump.
Nreplica_up   replica_up   up_bias      vdd          vdd  pmos_slvt l=40n nfin=12 delvtrand={dvt(12)}
Nreplica_usw  replica      vss          replica_up   vdd  pmos_slvt l=20n nfin=12 delvtrand={dvt(12)}
Nreplica_dsw  replica      vdd          replica_down vss  nmos_slvt l=20n nfin=12 delvtrand={dvt(12)}
Nreplica_dn   replica_down icp          vss          vss  nmos_slvt l=40n nfin=12 delvtrand={dvt(12)}

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------
* PMOS pair, because vctrl sits at 0.19 to 0.35 V. A rising replica node
* lowers servo_out and with it the trim current.
Nservo_tail   servo_tail   up_bias      vdd          vdd  pmos_slvt l=40n nfin=2  delvtrand={dvt(2)}   $ icp/12
Nservo_in1    servo_diode  vctrl        servo_tail   vdd  pmos_slvt l=40n nfin=8  delvtrand={dvt(8)}
Nservo_in2    servo_out    replica      servo_tail   vdd  pmos_slvt l=40n nfin=8  delvtrand={dvt(8)}
Nservo_load1  servo_diode  servo_diode  vss          vss  nmos_slvt l=40n nfin=2  delvtrand={dvt(2)}
Nservo_load2  servo_out    servo_diode  vss          vss  nmos_slvt l=40n nfin=2  delvtrand={dvt(2)}
Cservo        servo_out    vss          {200f*cspread}

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Unity-gain follower of vctrl. The output stage idles at twice icp, so it
* can source the down current or sink the up current while a pulse steers
* one of them away. The sink runs at the current density of the first stage
* loads, which cancels the systematic offset.
Nbuffer_tail  buffer_tail  up_bias      vdd          vdd  pmos_slvt l=40n nfin=2  delvtrand={dvt(2)}   $ icp/12
Nbuffer_in1   buffer_diode dummy        buffer_tail  vdd  pmos_slvt l=40n nfin=8  delvtrand={dvt(8)}
Nbuffer_in2   buffer_out   vctrl        buffer_tail  vdd  pmos_slvt l=40n nfin=8  delvtrand={dvt(8)}
Nbuffer_load1 buffer_diode buffer_diode vss          vss  nmos_slvt l=40n nfin=1  delvtrand={dvt(1)}
Nbuffer_load2 buffer_out   buffer_diode vss          vss  nmos_slvt l=40n nfin=1  delvtrand={dvt(1)}
Nbuffer_sink  dummy        buffer_out   vss          vss  nmos_slvt l=40n nfin=48 delvtrand={dvt(48)}
Nbuffer_src   dummy        up_bias      vdd          vdd  pmos_slvt l=40n nfin=48 delvtrand={dvt(48)}  $ twice icp
Cbuffer       buffer_out   dummy        {40f*cspread}

* The capacitor holds the dummy node through a switch edge, which the buffer
* is too slow to follow.
Cdummy        dummy        vss          {100f*cspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vctrl      vctrl        vss  {cw}
Cw_down       down_source  vss  {cw}
Cw_up         up_source    vss  {cw}
Cw_dummy      dummy        vss  {cw}
Cw_up_bias    up_bias      vss  {cw}
Cw_trim_tail  trim_tail    vss  {cw}
Cw_replica    replica      vss  {cw}
Cw_rep_up     replica_up   vss  {cw}
Cw_rep_down   replica_down vss  {cw}
Cw_s_tail     servo_tail   vss  {cw}
Cw_s_diode    servo_diode  vss  {cw}
Cw_s_out      servo_out    vss  {cw}
Cw_b_tail     buffer_tail  vss  {cw}
Cw_b_diode    buffer_diode vss  {cw}
Cw_b_out      buffer_out   vss  {cw}
.ends cp
