* ==============================================================================
* cp.sp : regulated current-steering charge pump
* ==============================================================================

.subckt cp up upb dn dnb icp vctrl vdd vss

* ------------------------------------------------------------------------------
* Amplifier bias
* ------------------------------------------------------------------------------
* icp only biases the amplifiers here, so its seed spread does not reach the
* pump current. One unit is icp/16.
Nbias         icp          icp          vss          vss  nmos_slvt l=200n nfin=192 delvtrand={dvt(192)}
Npb           pb           icp          vss          vss  nmos_slvt l=200n nfin=48  delvtrand={dvt(48)}   $ 4 units
Npb_diode     pb           pb           vdd          vdd  pmos_slvt l=200n nfin=64  delvtrand={dvt(64)}

* ------------------------------------------------------------------------------
* Pump current
* ------------------------------------------------------------------------------
* The amplifier holds ref_v at vctrl, so the branch carries vctrl/8.3k,
* which sets the pump current. Every copy sees 0.8 of vctrl across its
* source resistor and follows within 1.2% (256 fins). The amplifier's
* offset, 2.5 mV rms and 5.6 mV at the worst of the 20 seeds, moves the
* mean current by 1.5% rms and 3.7% at the worst seed. Both errors move
* the up and down sources alike.
Rvi_top       vdd          vi_s         {6.64k*rspread}
Nvi           ref_v        ref_gate     vi_s         vdd  pmos_slvt l=40n  nfin=256 delvtrand={dvt(256)}
Rvi           ref_v        vss          {8.3k*rspread}

Nvi_tail      vi_tail      pb           vdd          vdd  pmos_slvt l=200n nfin=96   delvtrand={dvt(96)}    $ 6 units
Nvi_in1       vi_d1        vctrl        vi_p1         vdd  pmos_rvt  l=40n  nfin=256 delvtrand={dvt(256)}
Nvi_in2       vi_o1        ref_v        vi_p2         vdd  pmos_rvt  l=40n  nfin=256 delvtrand={dvt(256)}
Rvi_p1        vi_tail      vi_p1        {7k*rspread}
Rvi_p2        vi_tail      vi_p2        {7k*rspread}
Nvi_load1     vi_d1        vi_d1        vi_s1        vss  nmos_lvt  l=200n nfin=768  delvtrand={dvt(768)}
Nvi_load2     vi_o1        vi_d1        vi_s2        vss  nmos_lvt  l=200n nfin=768  delvtrand={dvt(768)}
Rvi_load1     vi_s1        vss          {5k*rspread}
Rvi_load2     vi_s2        vss          {5k*rspread}
Nvi_gain      ref_gate     vi_o1        vi_s3        vss  nmos_lvt  l=200n nfin=1536 delvtrand={dvt(1536)}  $ density of the loads
Rvi_gain      vi_s3        vss          {2.5k*rspread}
Nvi_src       ref_gate     pb           vdd          vdd  pmos_slvt l=200n nfin=96   delvtrand={dvt(96)}    $ 6 units
* The three amplifiers are compensated with 125 fF and 5k, so the pump
* settles within 50 ns of the bias restart at ss against the 96 ns of the
* bias-settle count. With 500 fF and 10k it took 150 ns.
Cvi           vi_z         vi_o1        {125f*cspread}
Rvi_z         ref_gate     vi_z         {5k*rspread}

* ------------------------------------------------------------------------------
* Down bias
* ------------------------------------------------------------------------------
* A copy of the pump current through a diode equal to the down source, and
* the servo's trim. The trim gives 0 to about 8 uA through Rtrim and 3 units
* are taken away. The diode works nearer triode than the down source, so
* the nominal trim sits at -6% (tt) to -9% (ss, vlo), and the range spans
* -18% to +5% at tt, about four sigma of the copy and diode errors each way.
Nbase         down_gate    ref_gate     base_s       vdd  pmos_slvt l=40n  nfin=256 delvtrand={dvt(256)}
Rbase_top     vdd          base_s       {6.64k*rspread}
Ndiode        down_gate    down_gate    diode_s      vss  nmos_slvt l=40n  nfin=1024 delvtrand={dvt(1024)}
Rdiode        diode_s      vss          {3k*rspread}
Rtrim         vdd          trim_s       {50k*rspread}
Ntrim         down_gate    trim_gate    trim_s       vdd  pmos_slvt l=40n  nfin=8   delvtrand={dvt(8)}
Ntrim_sink    down_gate    icp          vss          vss  nmos_slvt l=200n nfin=36  delvtrand={dvt(36)}    $ 3 units

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* A second copy of the pump current into a replica of the down source. The
* servo holds the replica's drain at vctrl, where the down source works
* during a pulse, so the down source carries the copy's current, and the
* copy's drop over Rref_top is the up source's reference. Rsettle ties the
* replica node to ref_v, which sits at vctrl, so that the node settles
* fast. The offsets of both amplifiers drive a current through it, 0.2% of
* the pump current at vlo for 4 mV.
Rref_top      vdd          ref_up       {6.64k*rspread}
Nref          replica      ref_gate     ref_up       vdd  pmos_slvt l=40n  nfin=256 delvtrand={dvt(256)}
Nreplica      replica      down_gate    replica_s    vss  nmos_slvt l=40n  nfin=1024 delvtrand={dvt(1024)}
Rreplica      replica_s    vss          {3k*rspread}
Rsettle       replica      ref_v        {100k*rspread}

Nsv_tail      sv_tail      pb           vdd          vdd  pmos_slvt l=200n nfin=96   delvtrand={dvt(96)}    $ 6 units
Nsv_in1       sv_d1        replica      sv_p1        vdd  pmos_rvt  l=40n  nfin=256  delvtrand={dvt(256)}
Nsv_in2       sv_o1        vctrl        sv_p2        vdd  pmos_rvt  l=40n  nfin=256  delvtrand={dvt(256)}
Rsv_p1        sv_tail      sv_p1        {7k*rspread}
Rsv_p2        sv_tail      sv_p2        {7k*rspread}
Nsv_load1     sv_d1        sv_d1        sv_s1        vss  nmos_lvt  l=200n nfin=768  delvtrand={dvt(768)}
Nsv_load2     sv_o1        sv_d1        sv_s2        vss  nmos_lvt  l=200n nfin=768  delvtrand={dvt(768)}
Rsv_load1     sv_s1        vss          {5k*rspread}
Rsv_load2     sv_s2        vss          {5k*rspread}
Nsv_gain      trim_gate    sv_o1        sv_s3        vss  nmos_lvt  l=200n nfin=1536 delvtrand={dvt(1536)}  $ density of the loads
Rsv_gain      sv_s3        vss          {2.5k*rspread}
Nsv_src       trim_gate    pb           vdd          vdd  pmos_slvt l=200n nfin=96   delvtrand={dvt(96)}    $ 6 units
Csv           sv_z         sv_o1        {125f*cspread}
Rsv_z         trim_gate    sv_z         {5k*rspread}

* ------------------------------------------------------------------------------
* Down source
* ------------------------------------------------------------------------------
* Equal to the replica. The drop of 0.36 vctrl leaves the source in
* saturation at vlo, ss and 125 C. Against the replica 0.9% sigma at vlo and
* 0.7% at the lock point. Its drain puts 24 fF on the switched node.
Ndown         down_source  down_gate    down_sense   vss  nmos_slvt l=40n  nfin=1024 delvtrand={dvt(1024)}
Rdown         down_sense   vss          {3k*rspread}

* ------------------------------------------------------------------------------
* Up source
* ------------------------------------------------------------------------------
* The amplifier holds the drop over Rup at the reference's, 0.8 of vctrl.
* Offset 2.0 mV rms over the seeds, 1% of the pump current at the lock
* point, and 4.5 mV at the worst seed. The
* pair and loads are regular-threshold so that both keep 4 Ut of drain
* voltage at vlo, ss and 125 C, where the amplifier's gain would otherwise
* turn the stage-2 mismatch into several mV.
Nup           up_source    up_gate      up_sense     vdd  pmos_slvt l=40n  nfin=32  delvtrand={dvt(32)}
Rup           vdd          up_sense     {6.64k*rspread}

Nup_tail      up_tail      icp          vss          vss  nmos_slvt l=200n nfin=60  delvtrand={dvt(60)}   $ 5 units
Nup_in1       up_d1        up_sense     up_p1        vss  nmos_rvt  l=40n  nfin=1000 delvtrand={dvt(1000)}
Nup_in2       up_o1        ref_up       up_p2        vss  nmos_rvt  l=40n  nfin=1000 delvtrand={dvt(1000)}
Rup_p1        up_p1        up_tail      {10k*rspread}
Rup_p2        up_p2        up_tail      {10k*rspread}
Nup_load1     up_d1        up_d1        up_s1        vdd  pmos_rvt  l=200n nfin=1000 delvtrand={dvt(1000)}
Nup_load2     up_o1        up_d1        up_s2        vdd  pmos_rvt  l=200n nfin=1000 delvtrand={dvt(1000)}
Rup_load1     vdd          up_s1        {4k*rspread}
Rup_load2     vdd          up_s2        {4k*rspread}
Nup_gain      up_gate      up_o1        up_s3        vdd  pmos_rvt  l=200n nfin=2000 delvtrand={dvt(2000)}
Rup_gain      vdd          up_s3        {2k*rspread}
Nup_sink      up_gate      icp          vss          vss  nmos_slvt l=200n nfin=60   delvtrand={dvt(60)}    $ 5 units
Cup           up_z         up_o1        {125f*cspread}
Rup_z         up_gate      up_z         {5k*rspread}

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Static error of a seed at the lock vctrl, worst of the 20 seeds, from the
* seeds' own zeros of net charge per compare fitted on the DC terms below.
*
*   term                          tt        ss        ff
*   up-to-down, worst seed        1.2 ps    1.8 ps    0.6 ps
*   dummy offset, worst seed      1.4 ps    2.4 ps    1.0 ps
*   nominal part, switch charge   0.1 ps    0.0 ps    0.1 ps
*   rest, twice its rms           0.8 ps    0.9 ps    0.4 ps
*   measured worst seed           1.9 ps    2.8 ps    1.3 ps
*
* The mismatch costs 0.52, 0.72 and 0.26 ps a point and the dummy offset
* 0.38, 0.55 and 0.30 ps a mV at tt, ss and ff, against worst seeds of
* 2.3 to 2.5% and 3.2 to 4.3 mV. The worst terms add up to 5.1 ps at ss,
* past the 4 ps limit, but no seed of the 20 carries them all with one sign.
Ndown_out     vctrl        dn           down_source  vss  nmos_slvt l=20n  nfin=24  delvtrand={dvt(24)}
Ndown_dummy   dummy        dnb          down_source  vss  nmos_slvt l=20n  nfin=24  delvtrand={dvt(24)}
Nup_out       vctrl        upb          up_source    vdd  pmos_slvt l=20n  nfin=24  delvtrand={dvt(24)}
Nup_dummy     dummy        up           up_source    vdd  pmos_slvt l=20n  nfin=24  delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Follower of vctrl. The source gives 1.5 icp, so the sink can take the up
* current or let the down current through while a pulse steers the other
* away. The sink runs at the density and drop of the loads, which cancels
* the systematic offset. Its offset, 1.5 to 1.7 mV rms over the seeds with
* both pulses off, times the 27 fF of both switched nodes is the largest
* term of the static error.
Nbuf_tail     buf_tail     pb           vdd          vdd  pmos_slvt l=200n nfin=128 delvtrand={dvt(128)}   $ 8 units
Nbuf_in1      buf_d1       dummy        buf_tail     vdd  pmos_rvt  l=40n  nfin=800 delvtrand={dvt(800)}
Nbuf_in2      buf_o1       vctrl        buf_tail     vdd  pmos_rvt  l=40n  nfin=800 delvtrand={dvt(800)}
Nbuf_load1    buf_d1       buf_d1       buf_s1       vss  nmos_slvt l=40n  nfin=128 delvtrand={dvt(128)}
Nbuf_load2    buf_o1       buf_d1       buf_s2       vss  nmos_slvt l=40n  nfin=128 delvtrand={dvt(128)}
Rbuf_load1    buf_s1       vss          {3.75k*rspread}
Rbuf_load2    buf_s2       vss          {3.75k*rspread}
Nbuf_sink     dummy        buf_o1       buf_s3       vss  nmos_slvt l=40n  nfin=768 delvtrand={dvt(768)}
Rbuf_sink     buf_s3       vss          {625*rspread}
Nbuf_src      dummy        pb           vdd          vdd  pmos_slvt l=200n nfin=384 delvtrand={dvt(384)}   $ 24 units
Cbuf          buf_o1       dummy        {40f*cspread}

* The capacitor holds the dummy node through a switch edge, which the buffer
* is too slow to follow.
Cdummy        dummy        vss          {100f*cspread}

* ------------------------------------------------------------------------------
* Idle hold
* ------------------------------------------------------------------------------
* With the bias off icp carries nothing and every amplifier output would
* float, which let the copies of the pump current draw about 150 uA. The
* sense device loses its current then, so idle falls and the holds turn
* the copies and the gain stages off.
Nidle_sense   idle_b       icp          vss          vss  nmos_slvt l=200n nfin=12  delvtrand={dvt(12)}   $ 1 unit against 0.2 uA
Ridle         vdd          idle_b       {4meg*rspread}
Nidle_n       idle         idle_b       vss          vss  nmos_rvt  l=20n  nfin=1   delvtrand={dvt(1)}
Nidle_p       idle         idle_b       vdd          vdd  pmos_rvt  l=20n  nfin=1   delvtrand={dvt(1)}
Nhold_ref     ref_gate     idle         vdd          vdd  pmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_trim    trim_gate    idle         vdd          vdd  pmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_up      up_gate      idle         vdd          vdd  pmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_up_o1   up_o1        idle         vdd          vdd  pmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_vi_o1   vi_o1        idle_b       vss          vss  nmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_sv_o1   sv_o1        idle_b       vss          vss  nmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}
Nhold_buf_o1  buf_o1       idle_b       vss          vss  nmos_rvt  l=20n  nfin=2   delvtrand={dvt(2)}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vctrl      vctrl        vss  {cw}
Cw_pb         pb           vss  {cw}
Cw_vi_s       vi_s         vss  {cw}
Cw_ref_v      ref_v        vss  {cw}
Cw_ref_gate   ref_gate     vss  {cw}
Cw_vi_tail    vi_tail      vss  {cw}
Cw_vi_d1      vi_d1        vss  {cw}
Cw_vi_o1      vi_o1        vss  {cw}
Cw_ref_up     ref_up       vss  {cw}
Cw_replica    replica      vss  {cw}
Cw_replica_s  replica_s    vss  {cw}
Cw_trim_gate  trim_gate    vss  {cw}
Cw_trim_s     trim_s       vss  {cw}
Cw_base_s     base_s       vss  {cw}
Cw_diode_s    diode_s      vss  {cw}
Cw_sv_tail    sv_tail      vss  {cw}
Cw_sv_d1      sv_d1        vss  {cw}
Cw_sv_o1      sv_o1        vss  {cw}
Cw_down       down_source  vss  {cw}
Cw_down_gate  down_gate    vss  {cw}
Cw_down_sense down_sense   vss  {cw}
Cw_up         up_source    vss  {cw}
Cw_up_gate    up_gate      vss  {cw}
Cw_up_sense   up_sense     vss  {cw}
Cw_up_tail    up_tail      vss  {cw}
Cw_up_d1      up_d1        vss  {cw}
Cw_up_o1      up_o1        vss  {cw}
Cw_dummy      dummy        vss  {cw}
Cw_buf_tail   buf_tail     vss  {cw}
Cw_buf_d1     buf_d1       vss  {cw}
Cw_buf_o1     buf_o1       vss  {cw}
Cw_idle_b     idle_b       vss  {cw}
Cw_idle       idle         vss  {cw}
.ends cp
