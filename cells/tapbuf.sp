* ==============================================================================
* tapbuf.sp : true and complement phase with matched delay
* ==============================================================================
.subckt tapbuf in ph phb vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* One inverter reads the slow tap ramp for both outputs, so its threshold
* offset moves ph and phb together and never reaches the duty cycle.
Nin_n   mid in  vss vss nmos_lvt  nfin=24 l=20n delvtrand={dvt(24)}  $ tap delay sigma near 0.4 ps on an 80 ps ramp
Nin_p   mid in  vdd vdd pmos_lvt  nfin=24 l=20n delvtrand={dvt(24)}  $ same, and a mid-rail trip point

* ------------------------------------------------------------------------------
* Split
* ------------------------------------------------------------------------------
* The combiner uses rising ph and falling phb only. Both are driven hard, so
* that wire load moves them alike and the 4 fF outside ph costs little.
Nph_n   ph  mid vss vss nmos_lvt  nfin=8  l=20n delvtrand={dvt(8)}   $ falling ph, not used at 6x
Nph_p   ph  mid vdd vdd pmos_lvt  nfin=14 l=20n delvtrand={dvt(14)}  $ rising ph into 4 fF and the combiner gates

* The always-on gate stands in for the inverter of the ph side.
Npass_n phb vdd mid vss nmos_slvt nfin=2  l=20n delvtrand={dvt(2)}   $ trimmed with the pass PMOS for zero skew
Npass_p phb vss mid vdd pmos_slvt nfin=2  l=20n delvtrand={dvt(2)}   $ low resistance for a small wire-scale shift

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The pair forces ph and phb to cross together and removes most of the
* corner spread left between the two paths.
Nxb_n   phb ph  vss vss nmos_lvt  nfin=3  l=20n delvtrand={dvt(3)}   $ weaker than the split drivers
Nxb_p   phb ph  vdd vdd pmos_lvt  nfin=3  l=20n delvtrand={dvt(3)}
Nxt_n   ph  phb vss vss nmos_lvt  nfin=3  l=20n delvtrand={dvt(3)}
Nxt_p   ph  phb vdd vdd pmos_lvt  nfin=3  l=20n delvtrand={dvt(3)}

* Wire load
Cw_mid  mid vss {cw}
Cw_ph   ph  vss {cw}
Cw_phb  phb vss {cw}
.ends tapbuf
