* ==============================================================================
* strongarm.sp : StrongARM comparator with a held output
* ==============================================================================
.subckt strongarm inp inn clk outp outn vdd vss

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* The rising edge of clk decides and outp goes high when inp is above inn.
* The inputs sit near 0.46 of vdd (0.31 to 0.34 V over the corners), so the
* pair is super-low-threshold NMOS and still runs in moderate inversion at ss
* and -40 C.
Ntail   tail   clk    vss    vss  nmos_lvt   nfin=192 l=20n delvtrand={dvt(192)}  $ keeps the tail drop small at the pair's peak current
Ninp    dp     inp    tail   vss  nmos_slvt  nfin=384 l=20n delvtrand={dvt(384)}  $ 1.5 mV of pair offset; 256 fins gave 2.5 mV rms with the latch, 0.1% from a limit at ss
Ninn    dn     inn    tail   vss  nmos_slvt  nfin=384 l=20n delvtrand={dvt(384)}  $ same

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* Both halves are wide so that their offset, divided by the gain of the pair
* while it integrates, stays a small part of the pair's own.
Nlatn_p rawn   rawp   dp     vss  nmos_lvt   nfin=96  l=20n delvtrand={dvt(96)}   $ 2.2 mV a device, referred to the input at a fraction
Nlatn_n rawp   rawn   dn     vss  nmos_lvt   nfin=96  l=20n delvtrand={dvt(96)}   $ same
Nlatp_p rawn   rawp   vdd    vdd  pmos_lvt   nfin=72  l=20n delvtrand={dvt(72)}   $ regenerates only once the NMOS half has split the outputs
Nlatp_n rawp   rawn   vdd    vdd  pmos_lvt   nfin=72  l=20n delvtrand={dvt(72)}   $ same

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The pair's drains are reset as well as the outputs, so no charge of the
* last decision is left for the next.
Nrst_rp rawp   clk    vdd    vdd  pmos_lvt   nfin=18  l=20n delvtrand={dvt(18)}   $ resets the outputs well inside the low half of a strobe
Nrst_rn rawn   clk    vdd    vdd  pmos_lvt   nfin=18  l=20n delvtrand={dvt(18)}   $ same
Nrst_dp dp     clk    vdd    vdd  pmos_lvt   nfin=18  l=20n delvtrand={dvt(18)}   $ same for the pair's drains
Nrst_dn dn     clk    vdd    vdd  pmos_lvt   nfin=18  l=20n delvtrand={dvt(18)}   $ same

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Both raw outputs are high in reset and the losing one falls in a decision.
* Each drives an inverter whose output is low in reset, so both raw outputs
* carry the same load at every decision. A NAND latch on the raw outputs
* loaded them by the state it held and gave 3.5 mV of hysteresis. A NOR
* latch behind the inverters holds the result from one rising edge of clk to
* the next.
Nbp_n   setp   rawn   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ light and equal load on each raw output
Nbp_p   setp   rawn   vdd    vdd  pmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ same
Nbn_n   setn   rawp   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ same
Nbn_p   setn   rawp   vdd    vdd  pmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ same
Nsa_n1  outn   setp   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ NOR of setp and outp
Nsa_n2  outn   outp   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ same
Nsa_p1  sa     setp   vdd    vdd  pmos_lvt   nfin=4   l=20n delvtrand={dvt(4)}    $ two in series against one NMOS
Nsa_p2  outn   outp   sa     vdd  pmos_lvt   nfin=4   l=20n delvtrand={dvt(4)}    $ same
Nsb_n1  outp   setn   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ NOR of setn and outn, drives flag
Nsb_n2  outp   outn   vss    vss  nmos_lvt   nfin=2   l=20n delvtrand={dvt(2)}    $ same
Nsb_p1  sb     setn   vdd    vdd  pmos_lvt   nfin=4   l=20n delvtrand={dvt(4)}    $ same
Nsb_p2  outp   outn   sb     vdd  pmos_lvt   nfin=4   l=20n delvtrand={dvt(4)}    $ same

* ------------------------------------------------------------------------------
* Node capacitance
* ------------------------------------------------------------------------------
* The OSDI model has no Newton limiting, so each latch node of the output
* latch carries 1 fF. The comparator's own nodes hold far more in their
* devices.
Cout_p  outp   vss    {1f*cspread}
Cout_n  outn   vss    {1f*cspread}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tail tail   vss    {cw}
Cw_dp   dp     vss    {cw}
Cw_dn   dn     vss    {cw}
Cw_rawp rawp   vss    {cw}
Cw_rawn rawn   vss    {cw}
Cw_setp setp   vss    {cw}
Cw_setn setn   vss    {cw}
Cw_sa   sa     vss    {cw}
Cw_sb   sb     vss    {cw}
Cw_outp outp   vss    {cw}
Cw_outn outn   vss    {cw}
.ends strongarm
