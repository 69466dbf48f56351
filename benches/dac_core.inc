* pre-charge core, dac and sampler as in the analog top
xbias vdd 0 pre_l pre_s vcap idet itimer icomp iramp bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xpretimer vdd 0 start cross vref_in itimer iramp prec pre_l pre_s pre_done precharge pretimer
xdac vdd 0 vcap xp xn precharge start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positivehalf
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negativehalf dac
xsampler vdd 0 vinp vinn calp caln xp xn sample_signal sample_cal 0 0 sampler

* comparator's delay line as the load of icomp
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_vcap vcap 0 15f
cwire_prec prec 0 5f
cwire_cross cross 0 3f
cwire_pre_l pre_l 0 5f
cwire_pre_s pre_s 0 5f
cwire_start start 0 5f
cwire_idet idet 0 5f
cwire_itimer itimer 0 5f
cwire_iramp iramp 0 5f
cwire_icomp icomp 0 10f

* input at the common mode through 1 kohm a side
* common mode rises with the supply, as the front end that drives it does
vcommon common 0 pwl(0 0 10u 0.55)
rinput_p common vinp 1k
rinput_n common vinn 1k

* calibration level, 256 LSB with xp low, also through 1 kohm a side
vlevel_p level_p 0 pwl(0 0 10u 0.425)
vlevel_n level_n 0 pwl(0 0 10u 0.675)
rlevel_p level_p calp 1k
rlevel_n level_n caln 1k

vreference reference 0 {vref}
rreference reference vref_in 1k
