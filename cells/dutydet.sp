* ==============================================================================
* dutydet.sp : output duty detector with ratiometric 46% and 54% trips
* ==============================================================================
.subckt dutydet clk_out clk_outb clk sel flag vdd vss

* ------------------------------------------------------------------------------
* Averages
* ------------------------------------------------------------------------------
* Each average is its own RC from the outputs, so the network loads clk_out
* and clk_outb with resistors only. Each reference is a fixed share of the
* sum of both outputs, so avg(clk_out) meets it at 46% duty and avg(clk_outb)
* at 54%, for any supply or swing. Every node sees 230 kohm and 440 fF, and
* each comparator has its own reference, so the kickback of a strobe lands on
* both of its inputs alike.
Rout      clk_out   avg_out   {230k*rspread}                $ 101 ns, above 20 periods at 400 MHz with fast passives
Cout      avg_out   vss       {440f*cspread}                $ 0.7 mV ripple at 2.4 GHz
Routb     clk_outb  avg_outb  {230k*rspread}                $ same as avg_out
Coutb     avg_outb  vss       {440f*cspread}
Rlo_out   clk_out   ref_lo    {500k*rspread}                $ 4 units
Rlo_outb  clk_outb  ref_lo    {500k*rspread}                $ 4 units
Rlo_vss   ref_lo    vss       {2875k*rspread}               $ 23 units, so ref is 23/50 of the sum; 250k || 2875k is 230k
Clo       ref_lo    vss       {440f*cspread}                $ same time constant as the averages
Rhi_out   clk_out   ref_hi    {500k*rspread}                $ as the low reference
Rhi_outb  clk_outb  ref_hi    {500k*rspread}
Rhi_vss   ref_hi    vss       {3000k*rspread}               $ 6/13 of the sum; the edges of clk_outb put 0.4615 at 54.0%, 0.46 at 54.15%
Chi       ref_hi    vss       {440f*cspread}

* ------------------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------------------
* Only the selected comparator is strobed, so the idle one kicks no node. A
* selected average below its reference is a failed check in both cases.
Nselb_n   sel_b     sel       vss       vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ minimum, drives four gates
Nselb_p   sel_b     sel       vdd       vdd  pmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ same
Nglo_p1   clk_lo_b  clk       vdd       vdd  pmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ NAND of clk and sel_b
Nglo_p2   clk_lo_b  sel_b     vdd       vdd  pmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ same
Nglo_n1   clk_lo_b  clk       glo       vss  nmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ as the PMOS, a light load on clk
Nglo_n2   glo       sel_b     vss       vss  nmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ same
Nilo_p    clk_lo    clk_lo_b  vdd       vdd  pmos_lvt  nfin=24 l=20n delvtrand={dvt(24)}  $ drives the 192-fin tail and the reset gates
Nilo_n    clk_lo    clk_lo_b  vss       vss  nmos_lvt  nfin=18 l=20n delvtrand={dvt(18)}  $ same
Nghi_p1   clk_hi_b  clk       vdd       vdd  pmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ NAND of clk and sel
Nghi_p2   clk_hi_b  sel       vdd       vdd  pmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ same
Nghi_n1   clk_hi_b  clk       ghi       vss  nmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ same
Nghi_n2   ghi       sel       vss       vss  nmos_lvt  nfin=4  l=20n delvtrand={dvt(4)}   $ same
Nihi_p    clk_hi    clk_hi_b  vdd       vdd  pmos_lvt  nfin=24 l=20n delvtrand={dvt(24)}  $ same as the low strobe
Nihi_n    clk_hi    clk_hi_b  vss       vss  nmos_lvt  nfin=18 l=20n delvtrand={dvt(18)}  $ same

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* Each result is taken on a rising edge of clk and held to the next strobe of
* its comparator.
Xlo       ref_lo    avg_out   clk_lo    fail_lo  pass_lo  vdd  vss  strongarm
Xhi       ref_hi    avg_outb  clk_hi    fail_hi  pass_hi  vdd  vss  strongarm

* ------------------------------------------------------------------------------
* Selection
* ------------------------------------------------------------------------------
Nmlo_n    fail_lo   sel_b     flag      vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ flag drives one logic input
Nmlo_p    fail_lo   sel       flag      vdd  pmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ same
Nmhi_n    fail_hi   sel       flag      vss  nmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ same
Nmhi_p    fail_hi   sel_b     flag      vdd  pmos_lvt  nfin=2  l=20n delvtrand={dvt(2)}   $ same

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_avg_out  avg_out   vss {cw}
Cw_avg_outb avg_outb  vss {cw}
Cw_ref_lo   ref_lo    vss {cw}
Cw_ref_hi   ref_hi    vss {cw}
Cw_sel_b    sel_b     vss {cw}
Cw_clk_lo_b clk_lo_b  vss {cw}
Cw_glo      glo       vss {cw}
Cw_clk_lo   clk_lo    vss {cw}
Cw_clk_hi_b clk_hi_b  vss {cw}
Cw_ghi      ghi       vss {cw}
Cw_clk_hi   clk_hi    vss {cw}
Cw_flag     flag      vss {cw}
.ends dutydet
