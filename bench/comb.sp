* comb.sp : tap buffers, phase select, combiner and output buffer at 6x
* ==============================================================================
* The first line is the deck title. phasemult.spice places the corner header,
* common parameters, kit cells and project cells right after it.
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd       vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* Twelve taps T/12 apart with 80 ps linear edges behind 100 ohm stand in for
* the delay line. ph0 is taken from tap 12, one period after tap 0. The
* control block steps fmhz from 667 to 400.
.param fmhz  = 667
.param tref  = {1e-6/fmhz}
.param edge  = 80p
.param start = 100p

Vtap12    src12  0  pulse(0 {vdd} {start+tref}         {edge} {edge} {tref/2-edge} {tref})
Vtap1     src1   0  pulse(0 {vdd} {start+1*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap2     src2   0  pulse(0 {vdd} {start+2*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap3     src3   0  pulse(0 {vdd} {start+3*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap4     src4   0  pulse(0 {vdd} {start+4*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap5     src5   0  pulse(0 {vdd} {start+5*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap6     src6   0  pulse(0 {vdd} {start+6*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap7     src7   0  pulse(0 {vdd} {start+7*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap8     src8   0  pulse(0 {vdd} {start+8*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap9     src9   0  pulse(0 {vdd} {start+9*tref/12}    {edge} {edge} {tref/2-edge} {tref})
Vtap10    src10  0  pulse(0 {vdd} {start+10*tref/12}   {edge} {edge} {tref/2-edge} {tref})
Vtap11    src11  0  pulse(0 {vdd} {start+11*tref/12}   {edge} {edge} {tref/2-edge} {tref})

Rtap12    src12  tap12  100
Rtap1     src1   tap1   100
Rtap2     src2   tap2   100
Rtap3     src3   tap3   100
Rtap4     src4   tap4   100
Rtap5     src5   tap5   100
Rtap6     src6   tap6   100
Rtap7     src7   tap7   100
Rtap8     src8   tap8   100
Rtap9     src9   tap9   100
Rtap10    src10  tap10  100
Rtap11    src11  tap11  100

* ------------------------------------------------------------------------------
* Output path
* ------------------------------------------------------------------------------
Xtap12    tap12  ph0   phb0   vdd  0 tapbuf
Xtap1     tap1   ph1   phb1   vdd  0 tapbuf
Xtap2     tap2   ph2   phb2   vdd  0 tapbuf
Xtap3     tap3   ph3   phb3   vdd  0 tapbuf
Xtap4     tap4   ph4   phb4   vdd  0 tapbuf
Xtap5     tap5   ph5   phb5   vdd  0 tapbuf
Xtap6     tap6   ph6   phb6   vdd  0 tapbuf
Xtap7     tap7   ph7   phb7   vdd  0 tapbuf
Xtap8     tap8   ph8   phb8   vdd  0 tapbuf
Xtap9     tap9   ph9   phb9   vdd  0 tapbuf
Xtap10    tap10  ph10  phb10  vdd  0 tapbuf
Xtap11    tap11  ph11  phb11  vdd  0 tapbuf

Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+    phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 phb9 phb10 phb11
+    0 0
+    pu_a0 pu_b0 pd_a0 pd_b0 pu_en0 pd_en0
+    pu_a1 pu_b1 pd_a1 pd_b1 pu_en1 pd_en1
+    pu_a2 pu_b2 pd_a2 pd_b2 pu_en2 pd_en2
+    pu_a3 pu_b3 pd_a3 pd_b3 pu_en3 pd_en3
+    pu_a4 pu_b4 pd_a4 pd_b4 pu_en4 pd_en4
+    pu_a5 pu_b5 pd_a5 pd_b5 pu_en5 pd_en5
+    vdd 0 phsel

Xcomb0    pu_a0 pu_b0 pd_a0 pd_b0 pu_en0 pd_en0 x vdd  0 comb_cell
Xcomb1    pu_a1 pu_b1 pd_a1 pd_b1 pu_en1 pd_en1 x vdd  0 comb_cell
Xcomb2    pu_a2 pu_b2 pd_a2 pd_b2 pu_en2 pd_en2 x vdd  0 comb_cell
Xcomb3    pu_a3 pu_b3 pd_a3 pd_b3 pu_en3 pd_en3 x vdd  0 comb_cell
Xcomb4    pu_a4 pu_b4 pd_a4 pd_b4 pu_en4 pd_en4 x vdd  0 comb_cell
Xcomb5    pu_a5 pu_b5 pd_a5 pd_b5 pu_en5 pd_en5 x vdd  0 comb_cell

Xout      x clk_out clk_outb vdd  0 outbuf

* Loads
Cph0      ph0    0  4f
Cph1      ph1    0  4f
Cph2      ph2    0  4f
Cph3      ph3    0  4f
Cph4      ph4    0  4f
Cph5      ph5    0  4f
Cph6      ph6    0  4f
Cph7      ph7    0  4f
Cph8      ph8    0  4f
Cph9      ph9    0  4f
Cph10     ph10   0  4f
Cph11     ph11   0  4f
Cout      clk_out   0  50f
Coutb     clk_outb  0  2f

.options method=trap

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Figures at 667 MHz carry plain names and those at 400 MHz end in _400.
* Every window starts at tstart, three periods in and clear of all edges.
* A crossing search starts 30 ps or more before the edge it wants, because
* meas skips a crossing whose time step straddles td.
.control
foreach f 667 400
  alterparam fmhz=$f
  reset
  let tref = 1e-6/$f
  let tstop = 100p + 6*tref

* A 2 ps maximum step agreed with 0.5 ps within 0.05 ps. At 5 ps the run
* stopped on a time step too small at a tap input.
  tran 1p $&tstop 0 2p
  let hv = 0.5*v(vdd)[0]
  let lo = 0.2*v(vdd)[0]
  let hi = 0.8*v(vdd)[0]
  let tstart = 100p + 3*tref + 60p + tref/24
  if $f = 667
    set sfx = ""
  else
    set sfx = "_400"
  end

* Duty and frequency over one reference period
  meas tran rise1 when v(clk_out)=hv rise=1 td=$&tstart > /dev/null
  let tfirst = rise1 - 30p
  meas tran rise7 when v(clk_out)=hv rise=7 td=$&tfirst > /dev/null
  let high = 0
  let k = 1
  while k <= 6
    meas tran tr when v(clk_out)=hv rise=$&k td=$&tfirst > /dev/null
    meas tran tf when v(clk_out)=hv fall=$&k td=$&tfirst > /dev/null
    let high = high + tf - tr
    let k = k + 1
  end
  let duty = 100*high/(rise7 - rise1)
  let fout = 6e-6/(rise7 - rise1)

* Rising crossings in one reference period, glitches included
  let above = v(clk_out) gt hv
  let points = length(above)
  let now = above[1,points-1]
  let before = above[0,points-2]
  let inside = (time[1,points-1] ge tfirst) and (time[1,points-1] lt tfirst + tref)
  let cycles = floor(mean((now gt before) and inside)*(points-1) + 0.5)

* Tap buffer skew, phb minus ph, worst tap
  let skew = 0
  let skewfall = 0
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran tr when v(ph$n)=hv rise=1 td=$&tstart > /dev/null
    let tnear = tr - 40p
    meas tran tf when v(phb$n)=hv fall=1 td=$&tnear > /dev/null
    if abs(tf - tr) > abs(skew)
      let skew = tf - tr
    end
    meas tran tf when v(ph$n)=hv fall=1 td=$&tstart > /dev/null
    let tnear = tf - 40p
    meas tran tr when v(phb$n)=hv rise=1 td=$&tnear > /dev/null
    if abs(tr - tf) > abs(skewfall)
      let skewfall = tr - tf
    end
  end
  let skew = 1e12*skew
  let skewfall = 1e12*skewfall

* Edges at the load, 20 to 80%
  meas tran trise trig v(clk_out) val=lo rise=1 td=$&tfirst targ v(clk_out) val=hi rise=1 td=$&tfirst > /dev/null
  meas tran tfall trig v(clk_out) val=hi fall=1 td=$&rise1 targ v(clk_out) val=lo fall=1 td=$&rise1 > /dev/null
  let trise = 1e12*trise
  let tfall = 1e12*tfall

* Complement duty
  meas tran riseb1 when v(clk_outb)=hv rise=1 td=$&tstart > /dev/null
  let tfirstb = riseb1 - 30p
  meas tran riseb7 when v(clk_outb)=hv rise=7 td=$&tfirstb > /dev/null
  let highb = 0
  let k = 1
  while k <= 6
    meas tran tr when v(clk_outb)=hv rise=$&k td=$&tfirstb > /dev/null
    meas tran tf when v(clk_outb)=hv fall=$&k td=$&tfirstb > /dev/null
    let highb = highb + tf - tr
    let k = k + 1
  end
  let dutyb = 100*highb/(riseb7 - riseb1)

* Power of the output path
  meas tran ipath avg i(Vdd) from=$&rise1 to=$&rise7 > /dev/null
  let power = -1e6*ipath*v(vdd)[0]

  echo "duty_pct$sfx = $&duty"
  echo "fout_mhz$sfx = $&fout"
  echo "out_cycles$sfx = $&cycles"
  echo "tapbuf_skew_ps$sfx = $&skew"
  echo "tapbuf_skew_fall_ps$sfx = $&skewfall"
  echo "out_rise_ps$sfx = $&trise"
  echo "out_fall_ps$sfx = $&tfall"
  echo "outb_duty_pct$sfx = $&dutyb"
  echo "path_power_uw$sfx = $&power"
end
echo spice_done
.endc
.end
