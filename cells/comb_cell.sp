* ==============================================================================
* comb_cell.sp : pull-up and pull-down window onto the shared node
* ==============================================================================
.subckt comb_cell pu_a pu_b pd_a pd_b pu_en pd_en x vdd vss

* Each stack has its enable at the rail, the closing device in the middle and
* the opening device on x. Only the opening device loads x, and the node
* behind it is precharged when the window opens. pu_en is active low and
* pd_en is active high.

* Pull-up, conducts while pu_a and pu_b are low
Npu_en pu_rail pu_en vdd     vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}  $ off x, wide so the stack loses little
Npu_b  pu_mid  pu_b  pu_rail vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}  $ closer, off x, wide at no cost to x
Npu_a  x       pu_a  pu_mid  vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}   $ opener, sets the x rise against the x load

* Pull-down, conducts while pd_a and pd_b are high
Npd_a  x       pd_a  pd_mid  vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}   $ opener, 4 against the 7 of pu_a for equal x delays
Npd_b  pd_mid  pd_b  pd_rail vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}  $ closer, off x, wide at no cost to x
Npd_en pd_rail pd_en vss     vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}  $ off x, wide so the stack loses little

* Wire load
* The shared node x has six drivers, so the top level places its wire load.
Cw_pu_rail pu_rail vss {cw}
Cw_pu_mid  pu_mid  vss {cw}
Cw_pd_mid  pd_mid  vss {cw}
Cw_pd_rail pd_rail vss {cw}
.ends comb_cell
