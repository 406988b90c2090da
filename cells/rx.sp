* ==============================================================================
* rx.sp : reference receiver, two CMOS inverters
* ==============================================================================
.subckt rx ref_in ref_buf vdd vss

Nr1_n  ref_inb ref_in  vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}   $ small load on the reference
Nr1_p  ref_inb ref_in  vdd vdd pmos_lvt nfin=5  l=20n delvtrand={dvt(5)}   $ mid-rail trip point
Nr2_n  ref_buf ref_inb vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}  $ stage 0 and a flip-flop clock, about 11 fF
Nr2_p  ref_buf ref_inb vdd vdd pmos_lvt nfin=14 l=20n delvtrand={dvt(14)}  $ equal rise and fall

* Wire load
Cw_ref_inb ref_inb vss {cw}
Cw_ref_buf ref_buf vss {cw}
.ends rx
