* ==============================================================================
* spacemon.sp : adjacent-phase spacing sampler, programmable offset
* ==============================================================================
.subckt spacemon ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ pair0 pair1 pair2 pair3 sign vbn vbp band0 band1 band2 off0 off1 flag vdd vss

* ------------------------------------------------------------------------------
* Pair decode
* ------------------------------------------------------------------------------
* Static controls, so kit cells without mismatch serve. Codes 12 to 15 select
* no pair and leave every path below at rest.
xpairb0  vss vdd pair0 pairb0 INVx1_ASAP7_75t_R
xpairb1  vss vdd pair1 pairb1 INVx1_ASAP7_75t_R
xpairb2  vss vdd pair2 pairb2 INVx1_ASAP7_75t_R
xpairb3  vss vdd pair3 pairb3 INVx1_ASAP7_75t_R
xsel0   vss vdd pairb0 pairb1 pairb2 pairb3 sel0   AND4x1_ASAP7_75t_R
xsel1   vss vdd pair0 pairb1 pairb2 pairb3  sel1   AND4x1_ASAP7_75t_R
xsel2   vss vdd pairb0 pair1 pairb2 pairb3  sel2   AND4x1_ASAP7_75t_R
xsel3   vss vdd pair0 pair1 pairb2 pairb3   sel3   AND4x1_ASAP7_75t_R
xsel4   vss vdd pairb0 pairb1 pair2 pairb3  sel4   AND4x1_ASAP7_75t_R
xsel5   vss vdd pair0 pairb1 pair2 pairb3   sel5   AND4x1_ASAP7_75t_R
xsel6   vss vdd pairb0 pair1 pair2 pairb3   sel6   AND4x1_ASAP7_75t_R
xsel7   vss vdd pair0 pair1 pair2 pairb3    sel7   AND4x1_ASAP7_75t_R
xsel8   vss vdd pairb0 pairb1 pairb2 pair3  sel8   AND4x1_ASAP7_75t_R
xsel9   vss vdd pair0 pairb1 pairb2 pair3   sel9   AND4x1_ASAP7_75t_R
xsel10  vss vdd pairb0 pair1 pairb2 pair3   sel10  AND4x1_ASAP7_75t_R
xsel11  vss vdd pair0 pair1 pairb2 pair3    sel11  AND4x1_ASAP7_75t_R

* Offset bank enables
* Bank a loads the replica for the long check (sign 0), bank b loads the
* direct path for the short check (sign 1).
xsignb   vss vdd sign signb INVx1_ASAP7_75t_R
xena1    vss vdd signb off0 ena1 AND2x2_ASAP7_75t_R
xena2    vss vdd signb off1 ena2 AND2x2_ASAP7_75t_R
xenb1    vss vdd sign  off0 enb1 AND2x2_ASAP7_75t_R
xenb2    vss vdd sign  off1 enb2 AND2x2_ASAP7_75t_R
xena1b    vss vdd ena1 ena1b INVx1_ASAP7_75t_R
xena2b    vss vdd ena2 ena2b INVx1_ASAP7_75t_R
xenb1b    vss vdd enb1 enb1b INVx1_ASAP7_75t_R
xenb2b    vss vdd enb2 enb2b INVx1_ASAP7_75t_R

* Wire load
Cw_pairb0   pairb0  vss {cw}
Cw_pairb1   pairb1  vss {cw}
Cw_pairb2   pairb2  vss {cw}
Cw_pairb3   pairb3  vss {cw}
Cw_sel0     sel0    vss {cw}
Cw_sel1     sel1    vss {cw}
Cw_sel2     sel2    vss {cw}
Cw_sel3     sel3    vss {cw}
Cw_sel4     sel4    vss {cw}
Cw_sel5     sel5    vss {cw}
Cw_sel6     sel6    vss {cw}
Cw_sel7     sel7    vss {cw}
Cw_sel8     sel8    vss {cw}
Cw_sel9     sel9    vss {cw}
Cw_sel10    sel10   vss {cw}
Cw_sel11    sel11   vss {cw}
Cw_signb    signb   vss {cw}
Cw_ena1     ena1    vss {cw}
Cw_ena2     ena2    vss {cw}
Cw_enb1     enb1    vss {cw}
Cw_enb2     enb2    vss {cw}
Cw_ena1b    ena1b   vss {cw}
Cw_ena2b    ena2b   vss {cw}
Cw_enb1b    enb1b   vss {cw}
Cw_enb2b    enb2b   vss {cw}

* ------------------------------------------------------------------------------
* Pair select
* ------------------------------------------------------------------------------
* Every phase drives one gate of each path whether selected or not, so each
* carries the same load. Path a takes ph[k] and path b ph[k+1], each through
* the gate and merge position of pair k, so both see the same stack.

* Path a, phase gates
Nna0a     ga0     ph0     sa0     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ 8 fins, under 0.8 fF of each phase a path
Nna0b     sa0     sel0    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ select, as the phase device
Npa0a     ga0     ph0     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ equal to the NMOS, no edge of it is timed
Npa0b     ga0     sel0    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}         $ select pull-up
Nna1a     ga1     ph1     sa1     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna1b     sa1     sel1    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa1a     ga1     ph1     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa1b     ga1     sel1    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna2a     ga2     ph2     sa2     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna2b     sa2     sel2    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa2a     ga2     ph2     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa2b     ga2     sel2    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna3a     ga3     ph3     sa3     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna3b     sa3     sel3    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa3a     ga3     ph3     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa3b     ga3     sel3    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna4a     ga4     ph4     sa4     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna4b     sa4     sel4    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa4a     ga4     ph4     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa4b     ga4     sel4    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna5a     ga5     ph5     sa5     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna5b     sa5     sel5    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa5a     ga5     ph5     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa5b     ga5     sel5    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna6a     ga6     ph6     sa6     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna6b     sa6     sel6    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa6a     ga6     ph6     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa6b     ga6     sel6    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna7a     ga7     ph7     sa7     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna7b     sa7     sel7    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa7a     ga7     ph7     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa7b     ga7     sel7    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna8a     ga8     ph8     sa8     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna8b     sa8     sel8    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa8a     ga8     ph8     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa8b     ga8     sel8    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna9a     ga9     ph9     sa9     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna9b     sa9     sel9    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa9a     ga9     ph9     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa9b     ga9     sel9    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna10a    ga10    ph10    sa10    vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna10b    sa10    sel10   vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa10a    ga10    ph10    vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa10b    ga10    sel10   vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nna11a    ga11    ph11    sa11    vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nna11b    sa11    sel11   vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa11a    ga11    ph11    vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npa11b    ga11    sel11   vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}

* Path a, merge
Nma00     ma0     ga0     ta01    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ four in series, 16 fins for a small pair offset
Nma01     ta01    ga1     ta02    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma02     ta02    ga2     ta03    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma03     ta03    ga3     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma00p    ma0     ga0     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ rising output is the timed edge
Nma01p    ma0     ga1     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma02p    ma0     ga2     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma03p    ma0     ga3     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma10     ma1     ga4     ta11    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma11     ta11    ga5     ta12    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma12     ta12    ga6     ta13    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma13     ta13    ga7     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma10p    ma1     ga4     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma11p    ma1     ga5     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma12p    ma1     ga6     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma13p    ma1     ga7     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma20     ma2     ga8     ta21    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma21     ta21    ga9     ta22    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma22     ta22    ga10    ta23    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma23     ta23    ga11    vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma20p    ma2     ga8     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma21p    ma2     ga9     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma22p    ma2     ga10    vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nma23p    ma2     ga11    vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nopa0     ua1     ma0     vdd     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}        $ three in series
Nopa1     ua2     ma1     ua1     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}
Nopa2     oa      ma2     ua2     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}
Nona0     oa      ma0     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ falling output is the timed edge
Nona1     oa      ma1     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nona2     oa      ma2     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}

* Path a, driver into the shaping stages
Ndna0     da1     oa      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ taper of 3 into the four shaping stages
Ndpa0     da1     oa      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ equal to the NMOS
Ndna1     da2     da1     vss     vss  nmos_lvt  nfin=48   l=20n  delvtrand={dvt(48)}
Ndpa1     da2     da1     vdd     vdd  pmos_lvt  nfin=48   l=20n  delvtrand={dvt(48)}
Ndna2     xa      da2     vss     vss  nmos_lvt  nfin=160  l=20n  delvtrand={dvt(160)}       $ sharp edge into about 1500 fins of stage inputs
Ndpa2     xa      da2     vdd     vdd  pmos_lvt  nfin=160  l=20n  delvtrand={dvt(160)}

* Wire load
Cw_ga0      ga0     vss {cw}
Cw_ga1      ga1     vss {cw}
Cw_ga2      ga2     vss {cw}
Cw_ga3      ga3     vss {cw}
Cw_ga4      ga4     vss {cw}
Cw_ga5      ga5     vss {cw}
Cw_ga6      ga6     vss {cw}
Cw_ga7      ga7     vss {cw}
Cw_ga8      ga8     vss {cw}
Cw_ga9      ga9     vss {cw}
Cw_ga10     ga10    vss {cw}
Cw_ga11     ga11    vss {cw}
Cw_sa0      sa0     vss {cw}
Cw_sa1      sa1     vss {cw}
Cw_sa2      sa2     vss {cw}
Cw_sa3      sa3     vss {cw}
Cw_sa4      sa4     vss {cw}
Cw_sa5      sa5     vss {cw}
Cw_sa6      sa6     vss {cw}
Cw_sa7      sa7     vss {cw}
Cw_sa8      sa8     vss {cw}
Cw_sa9      sa9     vss {cw}
Cw_sa10     sa10    vss {cw}
Cw_sa11     sa11    vss {cw}
Cw_ma0      ma0     vss {cw}
Cw_ma1      ma1     vss {cw}
Cw_ma2      ma2     vss {cw}
Cw_ta01     ta01    vss {cw}
Cw_ta02     ta02    vss {cw}
Cw_ta03     ta03    vss {cw}
Cw_ta11     ta11    vss {cw}
Cw_ta12     ta12    vss {cw}
Cw_ta13     ta13    vss {cw}
Cw_ta21     ta21    vss {cw}
Cw_ta22     ta22    vss {cw}
Cw_ta23     ta23    vss {cw}
Cw_ua1      ua1     vss {cw}
Cw_ua2      ua2     vss {cw}
Cw_oa       oa      vss {cw}
Cw_da1      da1     vss {cw}
Cw_da2      da2     vss {cw}
Cw_xa       xa      vss {cw}

* Path b, phase gates
Nnb0a     gb0     ph1     sb0     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ 8 fins, under 0.8 fF of each phase a path
Nnb0b     sb0     sel0    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ select, as the phase device
Npb0a     gb0     ph1     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}         $ equal to the NMOS, no edge of it is timed
Npb0b     gb0     sel0    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}         $ select pull-up
Nnb1a     gb1     ph2     sb1     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb1b     sb1     sel1    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb1a     gb1     ph2     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb1b     gb1     sel1    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb2a     gb2     ph3     sb2     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb2b     sb2     sel2    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb2a     gb2     ph3     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb2b     gb2     sel2    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb3a     gb3     ph4     sb3     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb3b     sb3     sel3    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb3a     gb3     ph4     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb3b     gb3     sel3    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb4a     gb4     ph5     sb4     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb4b     sb4     sel4    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb4a     gb4     ph5     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb4b     gb4     sel4    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb5a     gb5     ph6     sb5     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb5b     sb5     sel5    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb5a     gb5     ph6     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb5b     gb5     sel5    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb6a     gb6     ph7     sb6     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb6b     sb6     sel6    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb6a     gb6     ph7     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb6b     gb6     sel6    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb7a     gb7     ph8     sb7     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb7b     sb7     sel7    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb7a     gb7     ph8     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb7b     gb7     sel7    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb8a     gb8     ph9     sb8     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb8b     sb8     sel8    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb8a     gb8     ph9     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb8b     gb8     sel8    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb9a     gb9     ph10    sb9     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb9b     sb9     sel9    vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb9a     gb9     ph10    vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb9b     gb9     sel9    vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb10a    gb10    ph11    sb10    vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb10b    sb10    sel10   vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb10a    gb10    ph11    vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb10b    gb10    sel10   vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}
Nnb11a    gb11    ph0     sb11    vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Nnb11b    sb11    sel11   vss     vss  nmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb11a    gb11    ph0     vdd     vdd  pmos_lvt  nfin=8    l=20n  delvtrand={dvt(8)}
Npb11b    gb11    sel11   vdd     vdd  pmos_lvt  nfin=4    l=20n  delvtrand={dvt(4)}

* Path b, merge
Nmb00     mb0     gb0     tb01    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ four in series, 16 fins for a small pair offset
Nmb01     tb01    gb1     tb02    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb02     tb02    gb2     tb03    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb03     tb03    gb3     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb00p    mb0     gb0     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ rising output is the timed edge
Nmb01p    mb0     gb1     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb02p    mb0     gb2     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb03p    mb0     gb3     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb10     mb1     gb4     tb11    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb11     tb11    gb5     tb12    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb12     tb12    gb6     tb13    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb13     tb13    gb7     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb10p    mb1     gb4     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb11p    mb1     gb5     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb12p    mb1     gb6     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb13p    mb1     gb7     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb20     mb2     gb8     tb21    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb21     tb21    gb9     tb22    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb22     tb22    gb10    tb23    vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb23     tb23    gb11    vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb20p    mb2     gb8     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb21p    mb2     gb9     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb22p    mb2     gb10    vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nmb23p    mb2     gb11    vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nopb0     ub1     mb0     vdd     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}        $ three in series
Nopb1     ub2     mb1     ub1     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}
Nopb2     ob      mb2     ub2     vdd  pmos_lvt  nfin=32   l=20n  delvtrand={dvt(32)}
Nonb0     ob      mb0     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ falling output is the timed edge
Nonb1     ob      mb1     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nonb2     ob      mb2     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}

* Path b, driver into the shaping stages
Ndnb0     db1     ob      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ taper of 3 into the four shaping stages
Ndpb0     db1     ob      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ equal to the NMOS
Ndnb1     db2     db1     vss     vss  nmos_lvt  nfin=48   l=20n  delvtrand={dvt(48)}
Ndpb1     db2     db1     vdd     vdd  pmos_lvt  nfin=48   l=20n  delvtrand={dvt(48)}
Ndnb2     xb      db2     vss     vss  nmos_lvt  nfin=160  l=20n  delvtrand={dvt(160)}       $ sharp edge into about 1500 fins of stage inputs
Ndpb2     xb      db2     vdd     vdd  pmos_lvt  nfin=160  l=20n  delvtrand={dvt(160)}

* Wire load
Cw_gb0      gb0     vss {cw}
Cw_gb1      gb1     vss {cw}
Cw_gb2      gb2     vss {cw}
Cw_gb3      gb3     vss {cw}
Cw_gb4      gb4     vss {cw}
Cw_gb5      gb5     vss {cw}
Cw_gb6      gb6     vss {cw}
Cw_gb7      gb7     vss {cw}
Cw_gb8      gb8     vss {cw}
Cw_gb9      gb9     vss {cw}
Cw_gb10     gb10    vss {cw}
Cw_gb11     gb11    vss {cw}
Cw_sb0      sb0     vss {cw}
Cw_sb1      sb1     vss {cw}
Cw_sb2      sb2     vss {cw}
Cw_sb3      sb3     vss {cw}
Cw_sb4      sb4     vss {cw}
Cw_sb5      sb5     vss {cw}
Cw_sb6      sb6     vss {cw}
Cw_sb7      sb7     vss {cw}
Cw_sb8      sb8     vss {cw}
Cw_sb9      sb9     vss {cw}
Cw_sb10     sb10    vss {cw}
Cw_sb11     sb11    vss {cw}
Cw_mb0      mb0     vss {cw}
Cw_mb1      mb1     vss {cw}
Cw_mb2      mb2     vss {cw}
Cw_tb01     tb01    vss {cw}
Cw_tb02     tb02    vss {cw}
Cw_tb03     tb03    vss {cw}
Cw_tb11     tb11    vss {cw}
Cw_tb12     tb12    vss {cw}
Cw_tb13     tb13    vss {cw}
Cw_tb21     tb21    vss {cw}
Cw_tb22     tb22    vss {cw}
Cw_tb23     tb23    vss {cw}
Cw_ub1      ub1     vss {cw}
Cw_ub2      ub2     vss {cw}
Cw_ob       ob      vss {cw}
Cw_db1      db1     vss {cw}
Cw_db2      db2     vss {cw}
Cw_xb       xb      vss {cw}

* ------------------------------------------------------------------------------
* Shaping stages and replica
* ------------------------------------------------------------------------------
* A line stage is driven by the slow ramp of the tap before it, and a stage
* driven by a sharp phase runs about 7% fast, by a share that moves with band
* and corner. Each path therefore passes one shaping stage first, so the
* replica and both comparator inputs see tap ramps. Four stages in parallel
* keep the delay of one and halve its mismatch.
xshapea0 xa ra0 vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapea1 xa ra0 vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapea2 xa ra0 vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapea3 xa ra0 vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapeb0 xb rb vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapeb1 xb rb vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapeb2 xb rb vbn vbp band0 band1 band2 vdd vss vcdl_stage
xshapeb3 xb rb vbn vbp band0 band1 band2 vdd vss vcdl_stage
xreplica0 ra0 ra vbn vbp band0 band1 band2 vdd vss vcdl_stage
xreplica1 ra0 ra vbn vbp band0 band1 band2 vdd vss vcdl_stage
xreplica2 ra0 ra vbn vbp band0 band1 band2 vdd vss vcdl_stage
xreplica3 ra0 ra vbn vbp band0 band1 band2 vdd vss vcdl_stage

* Tap loads
* Each ramp node carries four times what a tap carries besides the next
* stage: the comparator input stands for the tap buffer, and 16 fins for the
* sampler buffer and the clock-pin dummies. rb and ra have no next stage, so
* they take gate dummies of four stage inputs.
Ntan      tw      ra0     vss     vss  nmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}        $ comparator input twin on the replica input
Ntap      tw      ra0     vdd     vdd  pmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}
Nkra0n    kra0    ra0     vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ sampler and clock-pin stand-in
Nkra0p    kra0    ra0     vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ twin
Nkran     kra     ra      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nkrap     kra     ra      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nkrbn     krb     rb      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nkrbp     krb     rb      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}

* Stage input dummies
* The first inverter of four stages with its band loads, starved from the
* same bias, so the node sees the gates of a next stage and their Miller
* charge as a tap does in every band.
Ndraps    dpra    vbp     vdd     vdd  pmos_slvt nfin=640  l=40n  delvtrand={dvt(640)}       $ 4 x 160
Ndrapi    dmra    ra      dpra    vdd  pmos_slvt nfin=960  l=20n  delvtrand={dvt(960)}       $ 4 x 240
Ndrani    dmra    ra      dnra    vss  nmos_slvt nfin=576  l=20n  delvtrand={dvt(576)}       $ 4 x 144
Ndrans    dnra    vbn     vss     vss  nmos_slvt nfin=384  l=40n  delvtrand={dvt(384)}       $ 4 x 96
Cdra      dmra    vss {360f*cspread}
Ndrab0    dmra    band0   dcra0   vss  nmos_slvt nfin=128  l=20n  delvtrand={dvt(128)}       $ band loads of four stage inputs
Cdra0     dcra0     vss {208f*cspread}
Ndrab1    dmra    band1   dcra1   vss  nmos_slvt nfin=256  l=20n  delvtrand={dvt(256)}
Cdra1     dcra1     vss {416f*cspread}
Ndrab2    dmra    band2   dcra2   vss  nmos_slvt nfin=512  l=20n  delvtrand={dvt(512)}
Cdra2     dcra2     vss {832f*cspread}
Ndrbps    dprb    vbp     vdd     vdd  pmos_slvt nfin=640  l=40n  delvtrand={dvt(640)}
Ndrbpi    dmrb    rb      dprb    vdd  pmos_slvt nfin=960  l=20n  delvtrand={dvt(960)}
Ndrbni    dmrb    rb      dnrb    vss  nmos_slvt nfin=576  l=20n  delvtrand={dvt(576)}
Ndrbns    dnrb    vbn     vss     vss  nmos_slvt nfin=384  l=40n  delvtrand={dvt(384)}
Cdrb      dmrb    vss {360f*cspread}
Ndrbb0    dmrb    band0   dcrb0   vss  nmos_slvt nfin=128  l=20n  delvtrand={dvt(128)}
Cdrb0     dcrb0     vss {208f*cspread}
Ndrbb1    dmrb    band1   dcrb1   vss  nmos_slvt nfin=256  l=20n  delvtrand={dvt(256)}
Cdrb1     dcrb1     vss {416f*cspread}
Ndrbb2    dmrb    band2   dcrb2   vss  nmos_slvt nfin=512  l=20n  delvtrand={dvt(512)}
Cdrb2     dcrb2     vss {832f*cspread}

* ------------------------------------------------------------------------------
* Offset banks
* ------------------------------------------------------------------------------
* Each bank copies the load of one stage node (90 fF and the band loads) at a
* share, so the offset is a fixed share of the stage delay in every band.
* The share is k0 with off = 00, and off0 and off1 add k1 and k2. Full
* transmission gates keep the bank at the node's swing, and the band loads
* sit behind NMOS switches as in the stage.

* Centre bank
* The replica path runs 0.1 to 0.3% of a stage fast against the direct path.
* A small fixed share of one stage node on ra centres the two checks.
Cacf      ra      vss {1.800f*cspread}
Nbac0     ra      band0   cac0    vss  nmos_slvt nfin=1    l=20n  delvtrand={dvt(1)}         $ stage band switch fins at the share
Cac0      cac0     vss {1.040f*cspread}
Nbac1     ra      band1   cac1    vss  nmos_slvt nfin=1    l=20n  delvtrand={dvt(1)}
Cac1      cac1     vss {2.080f*cspread}
Nbac2     ra      band2   cac2    vss  nmos_slvt nfin=3    l=20n  delvtrand={dvt(3)}
Cac2      cac2     vss {4.160f*cspread}

* Wire load
Cw_cac0     cac0    vss {cw}
Cw_cac1     cac1    vss {cw}
Cw_cac2     cac2    vss {cw}

* Bank a
Ngna0     ra      signb   oa0     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}        $ about 80 ohm with its twin
Ngpa0     ra      sign    oa0     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}        $ twin, full swing
Ca0f     oa0     vss {37.485f*cspread}
Nba00     oa0     band0   ca00    vss  nmos_slvt nfin=13   l=20n  delvtrand={dvt(13)}        $ stage band switch fins at the share
Ca00     ca00     vss {21.658f*cspread}
Nba01     oa0     band1   ca01    vss  nmos_slvt nfin=27   l=20n  delvtrand={dvt(27)}
Ca01     ca01     vss {43.316f*cspread}
Nba02     oa0     band2   ca02    vss  nmos_slvt nfin=53   l=20n  delvtrand={dvt(53)}
Ca02     ca02     vss {86.632f*cspread}
Ngna1     ra      ena1    oa1     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ngpa1     ra      ena1b   oa1     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ca1f     oa1     vss {6.570f*cspread}
Nba10     oa1     band0   ca10    vss  nmos_slvt nfin=2    l=20n  delvtrand={dvt(2)}
Ca10     ca10     vss {3.796f*cspread}
Nba11     oa1     band1   ca11    vss  nmos_slvt nfin=5    l=20n  delvtrand={dvt(5)}
Ca11     ca11     vss {7.592f*cspread}
Nba12     oa1     band2   ca12    vss  nmos_slvt nfin=9    l=20n  delvtrand={dvt(9)}
Ca12     ca12     vss {15.184f*cspread}
Ngna2     ra      ena2    oa2     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ngpa2     ra      ena2b   oa2     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ca2f     oa2     vss {13.140f*cspread}
Nba20     oa2     band0   ca20    vss  nmos_slvt nfin=5    l=20n  delvtrand={dvt(5)}
Ca20     ca20     vss {7.592f*cspread}
Nba21     oa2     band1   ca21    vss  nmos_slvt nfin=9    l=20n  delvtrand={dvt(9)}
Ca21     ca21     vss {15.184f*cspread}
Nba22     oa2     band2   ca22    vss  nmos_slvt nfin=19   l=20n  delvtrand={dvt(19)}
Ca22     ca22     vss {30.368f*cspread}

* Wire load
Cw_oa0      oa0     vss {cw}
Cw_oa1      oa1     vss {cw}
Cw_oa2      oa2     vss {cw}
Cw_ca00     ca00    vss {cw}
Cw_ca01     ca01    vss {cw}
Cw_ca02     ca02    vss {cw}
Cw_ca10     ca10    vss {cw}
Cw_ca11     ca11    vss {cw}
Cw_ca12     ca12    vss {cw}
Cw_ca20     ca20    vss {cw}
Cw_ca21     ca21    vss {cw}
Cw_ca22     ca22    vss {cw}

* Bank b
Ngnb0     rb      sign    ob0     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}        $ about 80 ohm with its twin
Ngpb0     rb      signb   ob0     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}        $ twin, full swing
Cb0f     ob0     vss {37.485f*cspread}
Nbb00     ob0     band0   cb00    vss  nmos_slvt nfin=13   l=20n  delvtrand={dvt(13)}        $ stage band switch fins at the share
Cb00     cb00     vss {21.658f*cspread}
Nbb01     ob0     band1   cb01    vss  nmos_slvt nfin=27   l=20n  delvtrand={dvt(27)}
Cb01     cb01     vss {43.316f*cspread}
Nbb02     ob0     band2   cb02    vss  nmos_slvt nfin=53   l=20n  delvtrand={dvt(53)}
Cb02     cb02     vss {86.632f*cspread}
Ngnb1     rb      enb1    ob1     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ngpb1     rb      enb1b   ob1     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Cb1f     ob1     vss {6.570f*cspread}
Nbb10     ob1     band0   cb10    vss  nmos_slvt nfin=2    l=20n  delvtrand={dvt(2)}
Cb10     cb10     vss {3.796f*cspread}
Nbb11     ob1     band1   cb11    vss  nmos_slvt nfin=5    l=20n  delvtrand={dvt(5)}
Cb11     cb11     vss {7.592f*cspread}
Nbb12     ob1     band2   cb12    vss  nmos_slvt nfin=9    l=20n  delvtrand={dvt(9)}
Cb12     cb12     vss {15.184f*cspread}
Ngnb2     rb      enb2    ob2     vss  nmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Ngpb2     rb      enb2b   ob2     vdd  pmos_lvt  nfin=64   l=20n  delvtrand={dvt(64)}
Cb2f     ob2     vss {13.140f*cspread}
Nbb20     ob2     band0   cb20    vss  nmos_slvt nfin=5    l=20n  delvtrand={dvt(5)}
Cb20     cb20     vss {7.592f*cspread}
Nbb21     ob2     band1   cb21    vss  nmos_slvt nfin=9    l=20n  delvtrand={dvt(9)}
Cb21     cb21     vss {15.184f*cspread}
Nbb22     ob2     band2   cb22    vss  nmos_slvt nfin=19   l=20n  delvtrand={dvt(19)}
Cb22     cb22     vss {30.368f*cspread}

* Wire load
Cw_ob0      ob0     vss {cw}
Cw_ob1      ob1     vss {cw}
Cw_ob2      ob2     vss {cw}
Cw_cb00     cb00    vss {cw}
Cw_cb01     cb01    vss {cw}
Cw_cb02     cb02    vss {cw}
Cw_cb10     cb10    vss {cw}
Cw_cb11     cb11    vss {cw}
Cw_cb12     cb12    vss {cw}
Cw_cb20     cb20    vss {cw}
Cw_cb21     cb21    vss {cw}
Cw_cb22     cb22    vss {cw}

* ------------------------------------------------------------------------------
* Sharpeners
* ------------------------------------------------------------------------------
* Four tap-buffer inputs in parallel read each ramp, so their offset stays
* near 0.2 ps.
Nha1n     ha1     ra      vss     vss  nmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}        $ 4 x the tap buffer input
Nha1p     ha1     ra      vdd     vdd  pmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}        $ equal fins, mid-rail trip
Nha2n     ha      ha1     vss     vss  nmos_lvt  nfin=24   l=20n  delvtrand={dvt(24)}        $ sharp edge into the arbiter
Nha2p     ha      ha1     vdd     vdd  pmos_lvt  nfin=24   l=20n  delvtrand={dvt(24)}        $ rising edge is the timed one
Nhb1n     hb1     rb      vss     vss  nmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}
Nhb1p     hb1     rb      vdd     vdd  pmos_lvt  nfin=96   l=20n  delvtrand={dvt(96)}
Nhb2n     hb      hb1     vss     vss  nmos_lvt  nfin=24   l=20n  delvtrand={dvt(24)}
Nhb2p     hb      hb1     vdd     vdd  pmos_lvt  nfin=24   l=20n  delvtrand={dvt(24)}

* ------------------------------------------------------------------------------
* Arbiter
* ------------------------------------------------------------------------------
* Cross-coupled NAND pair. qa falls when ha arrives first. Both outputs see
* the same gates, so the pair has no offset by construction.
Nrqan1    qa      ha      rqa     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ 16 fins, about 0.15 ps of offset
Nrqan2    rqa     qb      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ cross-coupled, as the input
Nrqap1    qa      ha      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ reset pull-up
Nrqap2    qa      qb      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}        $ holds the loser high
Nrqbn1    qb      hb      rqb     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nrqbn2    rqb     qa      vss     vss  nmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nrqbp1    qb      hb      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}
Nrqbp2    qb      qa      vdd     vdd  pmos_lvt  nfin=16   l=20n  delvtrand={dvt(16)}

* Decision and flag
* The flag register is clocked once both edges have passed the arbiter, so
* flag changes only after a phase edge. sign turns the decision: the long
* check fails when the replica path wins, the short check when the direct
* path wins.
xdecide  vss vdd qa sign decide XNOR2xp5_ASAP7_75t_R
xbalance vss vdd qb sign spare_decide XNOR2xp5_ASAP7_75t_R
xboth    vss vdd hb ha both AND2x2_ASAP7_75t_R
xwait1   vss vdd both wait1 BUFx2_ASAP7_75t_R
xwait2   vss vdd wait1 strobe BUFx2_ASAP7_75t_R
xflag    vss vdd strobe decide flagb DFFHQNx1_ASAP7_75t_R
xflagout vss vdd flagb flag INVx1_ASAP7_75t_R

* Wire load
Cw_ra0      ra0     vss {cw}
Cw_ra       ra      vss {cw}
Cw_rb       rb      vss {cw}
Cw_tw       tw      vss {cw}
Cw_kra0     kra0    vss {cw}
Cw_kra      kra     vss {cw}
Cw_krb      krb     vss {cw}
Cw_dpra     dpra    vss {cw}
Cw_dmra     dmra    vss {cw}
Cw_dnra     dnra    vss {cw}
Cw_dprb     dprb    vss {cw}
Cw_dmrb     dmrb    vss {cw}
Cw_dnrb     dnrb    vss {cw}
Cw_dcra0    dcra0   vss {cw}
Cw_dcra1    dcra1   vss {cw}
Cw_dcra2    dcra2   vss {cw}
Cw_dcrb0    dcrb0   vss {cw}
Cw_dcrb1    dcrb1   vss {cw}
Cw_dcrb2    dcrb2   vss {cw}
Cw_ha1      ha1     vss {cw}
Cw_ha       ha      vss {cw}
Cw_hb1      hb1     vss {cw}
Cw_hb       hb      vss {cw}
Cw_qa       qa      vss {cw}
Cw_qb       qb      vss {cw}
Cw_rqa      rqa     vss {cw}
Cw_rqb      rqb     vss {cw}
Cw_decide   decide  vss {cw}
Cw_spare_decide spare_decide vss {cw}
Cw_both     both    vss {cw}
Cw_wait1    wait1   vss {cw}
Cw_strobe   strobe  vss {cw}
Cw_flagb    flagb   vss {cw}
.ends spacemon
