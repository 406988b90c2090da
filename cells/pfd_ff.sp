* ==============================================================================
* pfd_ff.sp : PFD flip-flop, set by the clock, cleared by reset_n
* ==============================================================================
.subckt pfd_ff clock reset_n q q_n vdd vss

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* The master closes one inverter after a rising clock and opens three after a
* falling one, so the slave has turned off on the slow tap ramp before a new
* master value reaches it.
Nck1_n    clock_b  clock    vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ light clock-pin load
Nck1_p    clock_b  clock    vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nck2_n    clock_d  clock_b  vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nck2_p    clock_d  clock_b  vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nck3_n    late_b   clock_d  vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nck3_p    late_b   clock_d  vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
* A low reset_n opens both keepers, so the cleared flip-flop holds no loop.
* With a keeper closed, the cleared state is still the only one, but the
* operating point search diverged from zero in most mismatch seeds at ff.
Nrb_n     reset_b  reset_n  vss    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}
Nrb_p     reset_b  reset_n  vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
* reset_n is also the data input, which the PFD needs in both of its uses
* (tied high through the clear, or the enable itself). A separate data device
* left a node between two off devices at the DC point, where the operating
* point failed. master_n only falls through the clocked stack and only rises
* on reset_n, so the clear holds the master at any clock level without a
* fight. The clear device is the top of the stack, so that in the cleared
* state the clock devices hold ma and mb at vss. Below a clear device at the
* rail they sat a threshold under vdd, set by leakage alone, and the
* operating point of the transfer deck under KLU failed in one seed at tt.
Nmc_n     ma       clock_b  mb     vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ beats the 80 nm keeper at ss
Nml_n     mb       late_b   vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmr_n     master_n reset_n  ma     vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmr_p     master_n reset_n  vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ clears the master
Nmf_n     master   master_n vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ drives the slave stack gate
Nmf_p     master   master_n vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmk_n     master_k master   vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ weak keeper
Nmk_p     master_k master   vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ same
Nmt_n     master_k reset_n  master_n vss nmos_rvt nfin=1 l=20n delvtrand={dvt(1)}    $ keeper opened by the clear
Nmt_p     master_k reset_b  master_n vdd pmos_rvt nfin=1 l=20n delvtrand={dvt(1)}    $ same

* ------------------------------------------------------------------------------
* Slave
* ------------------------------------------------------------------------------
* The clock pin drives the slave stack directly, so a rising clock reaches q
* through one stack and one inverter.
* Skew budget from ref to fb at tt, transfer deck with offsets in the PFD
* alone, 20 seeds, each group on its own: the clock device 0.59 ps rms
* (15 mV x sqrt(2/64) against a tap ramp of about 7 mV/ps, twice), the
* clock inverters 0.28 ps, the master 0.14 ps, the stack top and q inverter
* 0.17 ps, the slave keeper 0.04 ps, the PFD's output gates about 0.15 ps.
* All together 0.85 ps rms, 1.53 ps at the worst seed. Each halving of the
* clock device's share needs four times its fins on every tap.
* q_n rises only through the reset pair, and only once the master has
* cleared. A cleared master also lifts sa. Left floating between two off
* devices, it cost the DC point at ff.
Nsm_n     q_n      master   sa     vss  nmos_lvt nfin=24 l=20n delvtrand={dvt(24)}   $ fully on at the edge
Nsc_n     sa       clock    vss    vss  nmos_lvt nfin=64 l=20n delvtrand={dvt(64)}   $ see the skew budget
Nsp_p     sa       master   vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}    $ holds sa while the master is clear
Nsm_p     q_n      master   sb     vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ clear after the master
Nsr_p     sb       reset_n  vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nsk_n     slave_k  q        vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ weak keeper, the stack wins at once
Nsk_p     slave_k  q        vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ same
Nst_n     slave_k  reset_n  q_n    vss  nmos_rvt nfin=1  l=20n delvtrand={dvt(1)}    $ keeper opened by the clear
Nst_p     slave_k  reset_b  q_n    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}    $ same
Nq_n      q        q_n      vss    vss  nmos_lvt nfin=6  l=20n delvtrand={dvt(6)}    $ trip point offset turns into skew
Nq_p      q        q_n      vdd    vdd  pmos_lvt nfin=8  l=20n delvtrand={dvt(8)}    $ same, rising q is the timed edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_clockb    clock_b  vss {cw}
Cw_clockd    clock_d  vss {cw}
Cw_lateb     late_b   vss {cw}
Cw_mastern   master_n vss {cw}
Cw_master    master   vss {cw}
Cw_ma        ma       vss {cw}
Cw_mb        mb       vss {cw}
Cw_sa        sa       vss {cw}
Cw_sb        sb       vss {cw}
Cw_resetb    reset_b  vss {cw}
Cw_masterk   master_k vss {cw}
Cw_slavek    slave_k  vss {cw}
Cw_qn        q_n      vss {cw}
Cw_q         q        vss {cw}
.ends pfd_ff
