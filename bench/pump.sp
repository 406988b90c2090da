* pump.sp : charge pump currents, mismatch and net charge
* ==============================================================================
* The first line is the deck title. phasemult.spice places the corner header,
* common parameters, kit cells and project cells right after it.
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias block gives the pump its icp at each vctrl level, and the window.
Vdd       vdd    0     {vdd}
Vss       vss    0     0
Vctrl     vctrl  0     0.3
Xbias     vctrl vdd vbn vbp icp vlo vhi vdd vss bias

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
* Kit inverters give the switches a real source impedance. Each drive is the
* complement of its switch signal. The pulse is 80 ps flat with 20 ps edges,
* so up and dn overlap for 100 ps at half vdd, once every 1.5 ns.
.param period = 1.5n
.param start  = 0.5n
Vup_in    up_in    0  dc 0     pulse({vdd} 0 {start} 20p 20p 80p {period})
Vupb_in   upb_in   0  dc {vdd} pulse(0 {vdd} {start} 20p 20p 80p {period})
Vdn_in    dn_in    0  dc {vdd} pulse({vdd} 0 {start} 20p 20p 80p {period})
Vdnb_in   dnb_in   0  dc 0     pulse(0 {vdd} {start} 20p 20p 80p {period})
Xdrv_up   vss vdd up_in  up  INVx2_ASAP7_75t_R
Xdrv_upb  vss vdd upb_in upb INVx2_ASAP7_75t_R
Xdrv_dn   vss vdd dn_in  dn  INVx2_ASAP7_75t_R
Xdrv_dnb  vss vdd dnb_in dnb INVx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
Xcp       up upb dn dnb icp vctrl vdd vss cp

.csparam supply = {vdd}
.options method=trap abstol=1e-10 vntol=1e-5

.control
op
let low  = v(vlo)
let high = v(vhi)
let middle = (low + high)/2
echo "vlo_v = $&low"
echo "vhi_v = $&high"
set names  = ( vlo vhi mid )
set levels = ( "$&low" "$&high" "$&middle" )

* the loop counter lives in the const plot, which every later analysis sees
setplot const
let k = 1
while k <= 3
  set name  = $names[$&k]
  set level = $levels[$&k]
  alter Vctrl dc = $level

  * up alone
  alter Vup_in  dc = 0
  alter Vupb_in dc = $&supply
  alter Vdn_in  dc = $&supply
  alter Vdnb_in dc = 0
  op
  set iup = "$&i(Vctrl)"

  * down alone
  alter Vup_in  dc = $&supply
  alter Vupb_in dc = 0
  alter Vdn_in  dc = 0
  alter Vdnb_in dc = $&supply
  op
  let idn = -i(Vctrl)
  let mismatch = 100*($iup - idn)/idn
  let iup_ua = $iup*1e6
  let idn_ua = idn*1e6
  set idn = "$&idn"
  echo "iup_{$name}_ua = $&iup_ua"
  echo "idn_{$name}_ua = $&idn_ua"
  echo "mismatch_{$name}_pct = $&mismatch"
  let k = k + 1
end

* net charge per cycle with both switches pulsing, offset referred to I_dn
save i(Vctrl) v(vlo)
set idn_mid = $idn
alter Vup_in  dc = $&supply
alter Vupb_in dc = 0
alter Vdn_in  dc = $&supply
alter Vdnb_in dc = 0
let k = 1
while k <= 3
  set name  = $names[$&k]
  set level = $levels[$&k]
  alter Vctrl dc = $level
  tran 1p 3.5n 0 2p
  meas tran charge integ i(Vctrl) from=1.7n to=3.2n
  let charge_fc = charge*1e15
  let offset_ps = charge/$idn_mid*1e12
  if k = 3
    echo "net_charge_fc = $&charge_fc"
    echo "offset_ps = $&offset_ps"
  else
    echo "net_charge_{$name}_fc = $&charge_fc"
    echo "offset_{$name}_ps = $&offset_ps"
  end
  let k = k + 1
end
echo spice_done
.endc
.end
