* ==============================================================================
* phasemult.sp : edge-combining DLL multiplier, top level
* ==============================================================================
.subckt phasemult ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 clk_out clk_outb
+ band0 band1 band2 preset pfd_en bias_en mult0 mult1 ref_buf
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 ref_lost
+ duty_clk duty_sel duty_flag vdd vss

* Reference and loop
xrx   ref_in ref_buf vdd vss rx
xbias vctrl bias_en vbn vbp icp vlo vhi vdd vss bias
xlf   vctrl preset vhi vdd vss lf
xcp   up upb dn dnb icp vctrl vdd vss cp
xpfd  tap0 tap12 pfd_en up upb dn dnb vdd vss pfd
xline ref_buf tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 vbn vbp band0 band1 band2
+ vdd vss vcdl

* Tap sampler and reference detector
* The detector holds x at vss while no reference edge comes, because every
* combiner window is then closed and x would float.
xsamp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss tapsamp
xdet  ref_buf ref_lost x vdd vss refdet

* Tap buffers
* ph0 is tap 12, aligned with the next tap-0 edge. Taps 0 and 13 drive spare
* buffers so that every tap carries the same load.
xtap0  tap0  spare_ph0  spare_phb0  vdd vss tapbuf
xtap1  tap1  ph1        phb1        vdd vss tapbuf
xtap2  tap2  ph2        phb2        vdd vss tapbuf
xtap3  tap3  ph3        phb3        vdd vss tapbuf
xtap4  tap4  ph4        phb4        vdd vss tapbuf
xtap5  tap5  ph5        phb5        vdd vss tapbuf
xtap6  tap6  ph6        phb6        vdd vss tapbuf
xtap7  tap7  ph7        phb7        vdd vss tapbuf
xtap8  tap8  ph8        phb8        vdd vss tapbuf
xtap9  tap9  ph9        phb9        vdd vss tapbuf
xtap10 tap10 ph10       phb10       vdd vss tapbuf
xtap11 tap11 ph11       phb11       vdd vss tapbuf
xtap12 tap12 ph0        phb0        vdd vss tapbuf
xtap13 tap13 spare_ph13 spare_phb13 vdd vss tapbuf

* Phase select and edge combiner
xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 phb9 phb10 phb11 mult0 mult1
+ pu_a0 pu_b0 pd_a0 pd_b0 pu_en0 pd_en0
+ pu_a1 pu_b1 pd_a1 pd_b1 pu_en1 pd_en1
+ pu_a2 pu_b2 pd_a2 pd_b2 pu_en2 pd_en2
+ pu_a3 pu_b3 pd_a3 pd_b3 pu_en3 pd_en3
+ pu_a4 pu_b4 pd_a4 pd_b4 pu_en4 pd_en4
+ pu_a5 pu_b5 pd_a5 pd_b5 pu_en5 pd_en5
+ vdd vss phsel
xcomb0 pu_a0 pu_b0 pd_a0 pd_b0 pu_en0 pd_en0 x vdd vss comb_cell
xcomb1 pu_a1 pu_b1 pd_a1 pd_b1 pu_en1 pd_en1 x vdd vss comb_cell
xcomb2 pu_a2 pu_b2 pd_a2 pd_b2 pu_en2 pd_en2 x vdd vss comb_cell
xcomb3 pu_a3 pu_b3 pd_a3 pd_b3 pu_en3 pd_en3 x vdd vss comb_cell
xcomb4 pu_a4 pu_b4 pd_a4 pd_b4 pu_en4 pd_en4 x vdd vss comb_cell
xcomb5 pu_a5 pu_b5 pd_a5 pd_b5 pu_en5 pd_en5 x vdd vss comb_cell
xout  x clk_out clk_outb vdd vss outbuf

* Production-test monitor
xduty clk_out clk_outb duty_clk duty_sel duty_flag vdd vss dutydet

* Wire load
* x has six drivers, so its wire load is placed here once.
Cw_x  x vss {cw}
.ends phasemult
