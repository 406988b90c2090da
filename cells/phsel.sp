* ==============================================================================
* phsel.sp : phase select, 6x windows
* ==============================================================================
.subckt phsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 phb9 phb10 phb11
+ mult0 mult1
+ pu_a0 pu_b0 pd_a0 pd_b0 pu_en0 pd_en0
+ pu_a1 pu_b1 pd_a1 pd_b1 pu_en1 pd_en1
+ pu_a2 pu_b2 pd_a2 pd_b2 pu_en2 pd_en2
+ pu_a3 pu_b3 pd_a3 pd_b3 pu_en3 pd_en3
+ pu_a4 pu_b4 pd_a4 pd_b4 pu_en4 pd_en4
+ pu_a5 pu_b5 pd_a5 pd_b5 pu_en5 pd_en5
+ vdd vss

* Only the 6x code (mult = 00) is built. mult0 and mult1 are not decoded yet,
* and every cell is enabled through its own tie cell.

* ------------------------------------------------------------------------------
* 6x windows
* ------------------------------------------------------------------------------
* Cell i pulls x up from ph[2i] to ph[2i+1] and down from ph[2i+1] to
* ph[2i+2], indices mod 12. Each route is a short wire to the combiner,
* taken as 20 ohm.
*
*   cell   pu_a    pu_b    pd_a    pd_b
*   0      phb0    ph1     ph1     phb2
*   1      phb2    ph3     ph3     phb4
*   2      phb4    ph5     ph5     phb6
*   3      phb6    ph7     ph7     phb8
*   4      phb8    ph9     ph9     phb10
*   5      phb10   ph11    ph11    phb0

* Cell 0
Rpu_a0   phb0  pu_a0   {20*rspread}
Rpu_b0   ph1   pu_b0   {20*rspread}
Rpd_a0   ph1   pd_a0   {20*rspread}
Rpd_b0   phb2  pd_b0   {20*rspread}
Cw_pu_a0   pu_a0   vss {cw}
Cw_pu_b0   pu_b0   vss {cw}
Cw_pd_a0   pd_a0   vss {cw}
Cw_pd_b0   pd_b0   vss {cw}

* Cell 1
Rpu_a1   phb2  pu_a1   {20*rspread}
Rpu_b1   ph3   pu_b1   {20*rspread}
Rpd_a1   ph3   pd_a1   {20*rspread}
Rpd_b1   phb4  pd_b1   {20*rspread}
Cw_pu_a1   pu_a1   vss {cw}
Cw_pu_b1   pu_b1   vss {cw}
Cw_pd_a1   pd_a1   vss {cw}
Cw_pd_b1   pd_b1   vss {cw}

* Cell 2
Rpu_a2   phb4  pu_a2   {20*rspread}
Rpu_b2   ph5   pu_b2   {20*rspread}
Rpd_a2   ph5   pd_a2   {20*rspread}
Rpd_b2   phb6  pd_b2   {20*rspread}
Cw_pu_a2   pu_a2   vss {cw}
Cw_pu_b2   pu_b2   vss {cw}
Cw_pd_a2   pd_a2   vss {cw}
Cw_pd_b2   pd_b2   vss {cw}

* Cell 3
Rpu_a3   phb6  pu_a3   {20*rspread}
Rpu_b3   ph7   pu_b3   {20*rspread}
Rpd_a3   ph7   pd_a3   {20*rspread}
Rpd_b3   phb8  pd_b3   {20*rspread}
Cw_pu_a3   pu_a3   vss {cw}
Cw_pu_b3   pu_b3   vss {cw}
Cw_pd_a3   pd_a3   vss {cw}
Cw_pd_b3   pd_b3   vss {cw}

* Cell 4
Rpu_a4   phb8  pu_a4   {20*rspread}
Rpu_b4   ph9   pu_b4   {20*rspread}
Rpd_a4   ph9   pd_a4   {20*rspread}
Rpd_b4   phb10 pd_b4   {20*rspread}
Cw_pu_a4   pu_a4   vss {cw}
Cw_pu_b4   pu_b4   vss {cw}
Cw_pd_a4   pd_a4   vss {cw}
Cw_pd_b4   pd_b4   vss {cw}

* Cell 5
Rpu_a5   phb10 pu_a5   {20*rspread}
Rpu_b5   ph11  pu_b5   {20*rspread}
Rpd_a5   ph11  pd_a5   {20*rspread}
Rpd_b5   phb0  pd_b5   {20*rspread}
Cw_pu_a5   pu_a5   vss {cw}
Cw_pu_b5   pu_b5   vss {cw}
Cw_pd_a5   pd_a5   vss {cw}
Cw_pd_b5   pd_b5   vss {cw}

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* pu_en is active low and pd_en active high.
Xpu_en0 vss vdd pu_en0 TIELOx1_ASAP7_75t_R
Xpd_en0 vss vdd pd_en0 TIEHIx1_ASAP7_75t_R
Xpu_en1 vss vdd pu_en1 TIELOx1_ASAP7_75t_R
Xpd_en1 vss vdd pd_en1 TIEHIx1_ASAP7_75t_R
Xpu_en2 vss vdd pu_en2 TIELOx1_ASAP7_75t_R
Xpd_en2 vss vdd pd_en2 TIEHIx1_ASAP7_75t_R
Xpu_en3 vss vdd pu_en3 TIELOx1_ASAP7_75t_R
Xpd_en3 vss vdd pd_en3 TIEHIx1_ASAP7_75t_R
Xpu_en4 vss vdd pu_en4 TIELOx1_ASAP7_75t_R
Xpd_en4 vss vdd pd_en4 TIEHIx1_ASAP7_75t_R
Xpu_en5 vss vdd pu_en5 TIELOx1_ASAP7_75t_R
Xpd_en5 vss vdd pd_en5 TIEHIx1_ASAP7_75t_R
Cw_pu_en0 pu_en0 vss {cw}
Cw_pd_en0 pd_en0 vss {cw}
Cw_pu_en1 pu_en1 vss {cw}
Cw_pd_en1 pd_en1 vss {cw}
Cw_pu_en2 pu_en2 vss {cw}
Cw_pd_en2 pd_en2 vss {cw}
Cw_pu_en3 pu_en3 vss {cw}
Cw_pd_en3 pd_en3 vss {cw}
Cw_pu_en4 pu_en4 vss {cw}
Cw_pd_en4 pd_en4 vss {cw}
Cw_pu_en5 pu_en5 vss {cw}
Cw_pd_en5 pd_en5 vss {cw}

* ------------------------------------------------------------------------------
* Dummy load
* ------------------------------------------------------------------------------
* At 6x the combiner takes the odd ph and the even phb only. The even ph and
* the odd phb get the same routes and gate load here, so that all twelve tap
* buffers see one load and keep one delay. Keep the fins equal to those of
* comb_cell (ph carries pu_b and pd_a, phb carries pu_a and pd_b).
* Each dummy is a small inverter. A FinFET with every terminal on one rail
* left the operating point singular in some mismatch samples.
* Each dummy output also carries 1 fF, about what x shows one opener. With
* its wire load alone it switched within a fraction of a picosecond, and the
* whole-IP transient failed there with NaN.

Rload_p_ph0   ph0   load_p_ph0   {20*rspread}
Rload_n_ph0   ph0   load_n_ph0   {20*rspread}
Nload_p_ph0   dummy_ph0   load_p_ph0   vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph0   dummy_ph0   load_n_ph0   vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph0   load_p_ph0   vss {cw}
Cw_load_n_ph0   load_n_ph0   vss {cw}
Cw_dummy_ph0    dummy_ph0    vss {cw}
Cdummy_ph0      dummy_ph0    vss {1f*cspread}

Rload_p_ph2   ph2   load_p_ph2   {20*rspread}
Rload_n_ph2   ph2   load_n_ph2   {20*rspread}
Nload_p_ph2   dummy_ph2   load_p_ph2   vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph2   dummy_ph2   load_n_ph2   vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph2   load_p_ph2   vss {cw}
Cw_load_n_ph2   load_n_ph2   vss {cw}
Cw_dummy_ph2    dummy_ph2    vss {cw}
Cdummy_ph2      dummy_ph2    vss {1f*cspread}

Rload_p_ph4   ph4   load_p_ph4   {20*rspread}
Rload_n_ph4   ph4   load_n_ph4   {20*rspread}
Nload_p_ph4   dummy_ph4   load_p_ph4   vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph4   dummy_ph4   load_n_ph4   vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph4   load_p_ph4   vss {cw}
Cw_load_n_ph4   load_n_ph4   vss {cw}
Cw_dummy_ph4    dummy_ph4    vss {cw}
Cdummy_ph4      dummy_ph4    vss {1f*cspread}

Rload_p_ph6   ph6   load_p_ph6   {20*rspread}
Rload_n_ph6   ph6   load_n_ph6   {20*rspread}
Nload_p_ph6   dummy_ph6   load_p_ph6   vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph6   dummy_ph6   load_n_ph6   vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph6   load_p_ph6   vss {cw}
Cw_load_n_ph6   load_n_ph6   vss {cw}
Cw_dummy_ph6    dummy_ph6    vss {cw}
Cdummy_ph6      dummy_ph6    vss {1f*cspread}

Rload_p_ph8   ph8   load_p_ph8   {20*rspread}
Rload_n_ph8   ph8   load_n_ph8   {20*rspread}
Nload_p_ph8   dummy_ph8   load_p_ph8   vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph8   dummy_ph8   load_n_ph8   vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph8   load_p_ph8   vss {cw}
Cw_load_n_ph8   load_n_ph8   vss {cw}
Cw_dummy_ph8    dummy_ph8    vss {cw}
Cdummy_ph8      dummy_ph8    vss {1f*cspread}

Rload_p_ph10  ph10  load_p_ph10  {20*rspread}
Rload_n_ph10  ph10  load_n_ph10  {20*rspread}
Nload_p_ph10  dummy_ph10  load_p_ph10  vdd vdd pmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Nload_n_ph10  dummy_ph10  load_n_ph10  vss vss nmos_lvt nfin=4  l=20n delvtrand={dvt(4)}
Cw_load_p_ph10  load_p_ph10  vss {cw}
Cw_load_n_ph10  load_n_ph10  vss {cw}
Cw_dummy_ph10   dummy_ph10   vss {cw}
Cdummy_ph10     dummy_ph10   vss {1f*cspread}

Rload_p_phb1  phb1  load_p_phb1  {20*rspread}
Rload_n_phb1  phb1  load_n_phb1  {20*rspread}
Nload_p_phb1  dummy_phb1  load_p_phb1  vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb1  dummy_phb1  load_n_phb1  vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb1  load_p_phb1  vss {cw}
Cw_load_n_phb1  load_n_phb1  vss {cw}
Cw_dummy_phb1   dummy_phb1   vss {cw}
Cdummy_phb1     dummy_phb1   vss {1f*cspread}

Rload_p_phb3  phb3  load_p_phb3  {20*rspread}
Rload_n_phb3  phb3  load_n_phb3  {20*rspread}
Nload_p_phb3  dummy_phb3  load_p_phb3  vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb3  dummy_phb3  load_n_phb3  vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb3  load_p_phb3  vss {cw}
Cw_load_n_phb3  load_n_phb3  vss {cw}
Cw_dummy_phb3   dummy_phb3   vss {cw}
Cdummy_phb3     dummy_phb3   vss {1f*cspread}

Rload_p_phb5  phb5  load_p_phb5  {20*rspread}
Rload_n_phb5  phb5  load_n_phb5  {20*rspread}
Nload_p_phb5  dummy_phb5  load_p_phb5  vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb5  dummy_phb5  load_n_phb5  vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb5  load_p_phb5  vss {cw}
Cw_load_n_phb5  load_n_phb5  vss {cw}
Cw_dummy_phb5   dummy_phb5   vss {cw}
Cdummy_phb5     dummy_phb5   vss {1f*cspread}

Rload_p_phb7  phb7  load_p_phb7  {20*rspread}
Rload_n_phb7  phb7  load_n_phb7  {20*rspread}
Nload_p_phb7  dummy_phb7  load_p_phb7  vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb7  dummy_phb7  load_n_phb7  vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb7  load_p_phb7  vss {cw}
Cw_load_n_phb7  load_n_phb7  vss {cw}
Cw_dummy_phb7   dummy_phb7   vss {cw}
Cdummy_phb7     dummy_phb7   vss {1f*cspread}

Rload_p_phb9  phb9  load_p_phb9  {20*rspread}
Rload_n_phb9  phb9  load_n_phb9  {20*rspread}
Nload_p_phb9  dummy_phb9  load_p_phb9  vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb9  dummy_phb9  load_n_phb9  vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb9  load_p_phb9  vss {cw}
Cw_load_n_phb9  load_n_phb9  vss {cw}
Cw_dummy_phb9   dummy_phb9   vss {cw}
Cdummy_phb9     dummy_phb9   vss {1f*cspread}

Rload_p_phb11 phb11 load_p_phb11 {20*rspread}
Rload_n_phb11 phb11 load_n_phb11 {20*rspread}
Nload_p_phb11 dummy_phb11 load_p_phb11 vdd vdd pmos_lvt nfin=7  l=20n delvtrand={dvt(7)}
Nload_n_phb11 dummy_phb11 load_n_phb11 vss vss nmos_lvt nfin=12 l=20n delvtrand={dvt(12)}
Cw_load_p_phb11 load_p_phb11 vss {cw}
Cw_load_n_phb11 load_n_phb11 vss {cw}
Cw_dummy_phb11  dummy_phb11  vss {cw}
Cdummy_phb11    dummy_phb11  vss {1f*cspread}
.ends phsel
