* ==============================================================================
* cp.sp : current-steering charge pump with replica servo
* ==============================================================================

.subckt cp up upb dn dnb icp vctrl vdd vss

* ------------------------------------------------------------------------------
* Down current
* ------------------------------------------------------------------------------
Nbias         icp          icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}
Ndown         down_source  icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}
Ndown_out     vctrl        dn           down_source  vss  nmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Ndown_dummy   dummy        dnb          down_source  vss  nmos_slvt l=20n nfin=24 delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Up current
* ------------------------------------------------------------------------------
Nup           up_source    vbp          vdd          vdd  pmos_slvt l=40n nfin=48 delvtrand={dvt(48)}
Nup_out       vctrl        upb          up_source    vdd  pmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Nup_dummy     dummy        up           up_source    vdd  pmos_slvt l=20n nfin=24 delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Replica pump
* ------------------------------------------------------------------------------
* Both replica switches are held on. The servo holds the node replica at
* vctrl, so the replica carries the up and down currents at the drain
* voltages of the main pump.
Nreplica_up   replica_up   vbp          vdd          vdd  pmos_slvt l=40n nfin=48 delvtrand={dvt(48)}
Nreplica_usw  replica      vss          replica_up   vdd  pmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Nreplica_dsw  replica      vdd          replica_down vss  nmos_slvt l=20n nfin=24 delvtrand={dvt(24)}
Nreplica_dn   replica_down icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Up bias and servo
* ------------------------------------------------------------------------------
* A PMOS diode fed from icp sets vbp, so the up current follows icp at once.
* The servo only trims the diode current, which keeps its output swing small
* and its slewing out of the acquisition transient.
Nbias_sink    vbp          icp          vss          vss  nmos_slvt l=40n nfin=4  delvtrand={dvt(4)}
Nbias_diode   vbp          vbp          vdd          vdd  pmos_slvt l=40n nfin=4  delvtrand={dvt(4)}
Nbias_trim    vbp          servo_out    vdd          vdd  pmos_slvt l=40n nfin=8  delvtrand={dvt(8)}
Nservo_in1    servo_diode  vctrl        servo_tail   vss  nmos_slvt l=40n nfin=16 delvtrand={dvt(16)}
Nservo_in2    servo_out    replica      servo_tail   vss  nmos_slvt l=40n nfin=16 delvtrand={dvt(16)}
Nservo_load1  servo_diode  servo_diode  vdd          vdd  pmos_slvt l=40n nfin=2  delvtrand={dvt(2)}
Nservo_load2  servo_out    servo_diode  vdd          vdd  pmos_slvt l=40n nfin=2  delvtrand={dvt(2)}
Nservo_tail   servo_tail   icp          vss          vss  nmos_slvt l=40n nfin=1  delvtrand={dvt(1)}
Cservo        servo_out    vdd          {1.5p*cspread}

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Two stages for gain, so that the dummy node matches vctrl within a fraction
* of a millivolt. Any difference between the two is dumped from the switch
* source nodes into vctrl on every pulse.
Nbuffer_in1   buffer_diode dummy        buffer_tail  vss  nmos_slvt l=40n nfin=32 delvtrand={dvt(32)}
Nbuffer_in2   buffer_out   vctrl        buffer_tail  vss  nmos_slvt l=40n nfin=32 delvtrand={dvt(32)}
Nbuffer_load1 buffer_diode buffer_diode vdd          vdd  pmos_slvt l=40n nfin=4  delvtrand={dvt(4)}
Nbuffer_load2 buffer_out   buffer_diode vdd          vdd  pmos_slvt l=40n nfin=4  delvtrand={dvt(4)}
Nbuffer_tail  buffer_tail  icp          vss          vss  nmos_slvt l=40n nfin=2  delvtrand={dvt(2)}
Nbuffer_cs    dummy        buffer_out   vdd          vdd  pmos_slvt l=40n nfin=96 delvtrand={dvt(96)}
Nbuffer_sink  dummy        icp          vss          vss  nmos_slvt l=40n nfin=24 delvtrand={dvt(24)}
Cbuffer       buffer_out   dummy        {40f*cspread}

* The buffer is far slower than a switch edge. The capacitor holds the dummy
* node while both currents leave it together, which would otherwise couple
* the up and down edges.
Cdummy        dummy        vss          {100f*cspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vctrl      vctrl        vss  {cw}
Cw_down       down_source  vss  {cw}
Cw_up         up_source    vss  {cw}
Cw_dummy      dummy        vss  {cw}
Cw_vbp        vbp          vss  {cw}
Cw_replica    replica      vss  {cw}
Cw_rep_up     replica_up   vss  {cw}
Cw_rep_down   replica_down vss  {cw}
Cw_s_diode    servo_diode  vss  {cw}
Cw_s_out      servo_out    vss  {cw}
Cw_s_tail     servo_tail   vss  {cw}
Cw_b_diode    buffer_diode vss  {cw}
Cw_b_out      buffer_out   vss  {cw}
Cw_b_tail     buffer_tail  vss  {cw}
.ends cp
