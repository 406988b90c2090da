* ==============================================================================
* lf.sp : loop filter capacitor and preset switch
* ==============================================================================

.subckt lf vctrl preset vhi vdd vss

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
Clf          vctrl       vss         {1.12p*cspread}                 $ centres the small-signal loop gain of ss and ff

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------
* The regular-threshold gate is sized for a 1 pF preset within a few ns. Its
* off gates sit beyond both channel ends because vctrl and vhi stay 0.15 V
* inside the rails, which keeps the leakage at 125 C near 1 nA.
Npreset_p    vctrl       preset_b    vhi         vdd  pmos_rvt  l=20n nfin=32 delvtrand={dvt(32)}
Npreset_n    vctrl       preset      vhi         vss  nmos_rvt  l=20n nfin=8  delvtrand={dvt(8)}
Ninv_p       preset_b    preset      vdd         vdd  pmos_rvt  l=20n nfin=2  delvtrand={dvt(2)}
Ninv_n       preset_b    preset      vss         vss  nmos_rvt  l=20n nfin=2  delvtrand={dvt(2)}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_presetb   preset_b    vss {cw}
.ends lf
