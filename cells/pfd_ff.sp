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
* Master
* ------------------------------------------------------------------------------
* reset_n is also the data input, which the PFD needs in both of its uses
* (tied high through the clear, or the enable itself). A separate data device
* left a node between two off devices at the DC point, where the operating
* point failed. master_n only falls through the clocked stack and only rises
* on reset_n, so the clear holds the master at any clock level without a
* fight.
Nmc_n     master_n clock_b  ma     vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ beats the 80 nm keeper at ss
Nml_n     ma       late_b   mb     vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmr_n     mb       reset_n  vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmr_p     master_n reset_n  vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ clears the master
Nmf_n     master   master_n vss    vss  nmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ drives the slave stack gate
Nmf_p     master   master_n vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nmk_n     master_n master   vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ weak keeper
Nmk_p     master_n master   vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ same

* ------------------------------------------------------------------------------
* Slave
* ------------------------------------------------------------------------------
* The clock pin drives the slave stack directly, so a rising clock reaches q
* through one stack and one inverter. q_n rises only through the reset pair,
* and only once the master has cleared. A cleared master also lifts sa. Left
* floating between two off devices, it cost the DC point at ff.
Nsm_n     q_n      master   sa     vss  nmos_lvt nfin=24 l=20n delvtrand={dvt(24)}   $ as wide as the clock device
Nsc_n     sa       clock    vss    vss  nmos_lvt nfin=24 l=20n delvtrand={dvt(24)}   $ threshold sigma 4.3 mV, 0.6 ps on a tap ramp
Nsp_p     sa       master   vdd    vdd  pmos_rvt nfin=1  l=20n delvtrand={dvt(1)}    $ holds sa while the master is clear
Nsm_p     q_n      master   sb     vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ clear after the master
Nsr_p     sb       reset_n  vdd    vdd  pmos_rvt nfin=2  l=20n delvtrand={dvt(2)}    $ same
Nsk_n     q_n      q        vss    vss  nmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ weak keeper, the stack wins at once
Nsk_p     q_n      q        vdd    vdd  pmos_rvt nfin=1  l=80n delvtrand={dvt(1)}    $ same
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
Cw_qn        q_n      vss {cw}
Cw_q         q        vss {cw}
.ends pfd_ff
