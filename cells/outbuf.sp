* ==============================================================================
* outbuf.sp : tapered output buffer into the 50 fF load
* ==============================================================================
.subckt outbuf x clk_out clk_outb vdd vss

* Three inverting stages, so clk_out is the complement of x. The rise and fall
* skews of the stages alternate in sign and largely cancel over corners. The
* ratios of the first and last stage were trimmed with the combiner for 50%
* at clk_out.

* Main chain
Ns1_n  s1       x  vss vss nmos_lvt nfin=5  l=20n delvtrand={dvt(5)}   $ light load on x
Ns1_p  s1       x  vdd vdd pmos_lvt nfin=6  l=20n delvtrand={dvt(6)}   $ ratio trims the duty at clk_out
Ns2_n  s2       s1 vss vss nmos_lvt nfin=14 l=20n delvtrand={dvt(14)}  $ fanout about 3
Ns2_p  s2       s1 vdd vdd pmos_lvt nfin=16 l=20n delvtrand={dvt(16)}
Ns3_n  clk_out  s2 vss vss nmos_lvt nfin=44 l=20n delvtrand={dvt(44)}  $ 50 fF at about 15 ps edges
Ns3_p  clk_out  s2 vdd vdd pmos_lvt nfin=59 l=20n delvtrand={dvt(59)}  $ equal rise and fall, fine trim of the duty

* Complement
Ncb_n  clk_outb s1 vss vss nmos_lvt nfin=6  l=20n delvtrand={dvt(6)}   $ 2 fF monitor input
Ncb_p  clk_outb s1 vdd vdd pmos_lvt nfin=5  l=20n delvtrand={dvt(5)}   $ ratio makes clk_outb mirror clk_out

* Wire load
Cw_s1       s1       vss {cw}
Cw_s2       s2       vss {cw}
Cw_clk_out  clk_out  vss {cw}
Cw_clk_outb clk_outb vss {cw}
.ends outbuf
