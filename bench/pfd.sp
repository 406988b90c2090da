* pfd.sp : PFD overlap, pulse widths and start-up order into the pump
* ==============================================================================
* The first line is the deck title. phasemult.spice places the corner header,
* common parameters, kit cells and project cells right after it.
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and pump bias
* ------------------------------------------------------------------------------
* The bias block gives the pump its icp, with vctrl held at the middle of the
* window that the same block makes.
Vdd       vdd    0     {vdd}
Vss       vss    0     0
Xbias     vctrl vdd vbn vbp icp vlo vhi vdd vss bias
Emid      mid    0     vol='(v(vlo)+v(vhi))/2'
Vctrl     vctrl  mid   0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* ref and fb stand in for starved-stage taps: 100 ps linear edges (80 ps from
* 10 to 90%) behind 500 ohm. fb trails ref by 0.5 ns for the first two
* cycles, as for a short line at vhi, skips the third and is level with ref
* in the fourth.
.param period = 1.5n
.param start  = 0.2n
.param late   = 0.5n
Vref_src  ref_src  0  pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Vfb_src   fb_src   0  pwl(0 0
+ {start+late}             0      {start+late+100p}             {vdd}
+ {start+late+period/2}    {vdd}  {start+late+period/2+100p}    0
+ {start+late+period}      0      {start+late+period+100p}      {vdd}
+ {start+late+1.5*period}  {vdd}  {start+late+1.5*period+100p}  0
+ {start+3*period}         0      {start+3*period+100p}         {vdd}
+ {start+3.5*period}       {vdd}  {start+3.5*period+100p}       0)
Rref      ref_src  ref  500
Rfb       fb_src   fb   500

* en leaves a kit inverter, rising in the middle of the first cycle.
Ven_src   en_src   0  pwl(0 {vdd} {start+period/2} {vdd} {start+period/2+20p} 0)
Xen_drv   vss vdd en_src en INVx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* PFD into the pump
* ------------------------------------------------------------------------------
Xpfd      ref fb en up upb dn dnb vdd vss pfd
Xcp       up upb dn dnb icp vctrl vdd vss cp

.csparam supply = {vdd}
.csparam cycle  = {period}
.csparam first  = {start}
.options method=trap abstol=1e-10 vntol=1e-5 klu

.control
save v(up) v(dn) i(Vctrl) v(vctrl) v(vlo) v(vhi)
let half = supply/2
set half = "$&half"
tran 1p 5.3n 0 2p

* start-up: the PFD is enabled by the second ref edge, so the first edge it
* counts is fb, half a nanosecond later
let enabled = first + cycle
meas tran up_first when v(up)=$half rise=1 td=$&enabled
meas tran dn_first when v(dn)=$half rise=1 td=$&enabled
meas tran dn_first_fall when v(dn)=$half fall=1 td=$&enabled
let first_is_dn = 0
if dn_first < up_first
  let first_is_dn = 1
end
let first_dn_ps = (dn_first_fall - dn_first)*1e12
echo "first_is_dn = $&first_is_dn"
echo "first_dn_ps = $&first_dn_ps"

* equal inputs in the fourth cycle
let window = first + 3*cycle - 0.3n
let window_end = window + cycle
meas tran up_rise when v(up)=$half rise=1 td=$&window
meas tran up_fall when v(up)=$half fall=1 td=$&window
meas tran dn_rise when v(dn)=$half rise=1 td=$&window
meas tran dn_fall when v(dn)=$half fall=1 td=$&window
if up_rise > window_end or dn_rise > window_end
  echo "error: no pulse in the equal-input cycle"
end
let up_ps = (up_fall - up_rise)*1e12
let dn_ps = (dn_fall - dn_rise)*1e12
let last_rise = up_rise
if dn_rise > up_rise
  let last_rise = dn_rise
end
let first_fall = up_fall
if dn_fall < up_fall
  let first_fall = dn_fall
end
let overlap_ps = (first_fall - last_rise)*1e12
echo "overlap_ps = $&overlap_ps"
echo "up_equal_ps = $&up_ps"
echo "dn_equal_ps = $&dn_ps"

* pump current in the middle of the first dn pulse, which runs from the
* late fb edge until the next ref edge
let plateau = first + 1.75*cycle
meas tran icp_dn find i(Vctrl) at=$&plateau
let icp = -icp_dn
let icp_ua = icp*1e6
let vctrl_v = v(vctrl)[0]
let vlo_v = v(vlo)[0]
let vhi_v = v(vhi)[0]
echo "vctrl_v = $&vctrl_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "icp_ua = $&icp_ua"
if icp < 1u
  echo "error: no pump current on the first dn pulse"
end

* net pump charge over that cycle, scaled by that current
meas tran charge integ i(Vctrl) from=$&window to=$&window_end
let charge_fc = charge*1e15
let offset_ps = charge/icp*1e12
echo "net_charge_fc = $&charge_fc"
echo "offset_ps = $&offset_ps"
echo spice_done
.endc
.end
