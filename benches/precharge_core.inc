* pre-charge core and dac, with every dac bit held on the bus
xbias vdd 0 pre_l pre_s vcap idet itimer icomp bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xpretimer vdd 0 start cross vref_in itimer prec pre_l pre_s pre_done pretimer
xdac vdd 0 vcap xp xn precharge start
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 dac

* comparator's delay line and the sampled nodes as loads, the nodes held at the
* input common mode as the sampler holds them, because floating nodes near 0 V
* would let the off connect switches drain the bus
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs_p xp 0 cap_cmim w=36.5u l=36.5u
xcs_n xn 0 cap_cmim w=36.5u l=36.5u
vcommon common 0 0.55
rcommon_p common xp 1k
rcommon_n common xn 1k

* wire loads as in the analog top
cwire_vcap vcap 0 15f
cwire_prec prec 0 5f
cwire_cross cross 0 3f
cwire_pre_l pre_l 0 5f
cwire_pre_s pre_s 0 5f
cwire_start start 0 5f

vreference reference 0 {vref}
rreference reference vref_in 1k
