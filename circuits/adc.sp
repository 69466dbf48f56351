* analog top of the converter

.subckt adc vdd vss vinp vinn vcalp vcaln vref
+ sample_signal sample_cal sample_cross sample_short precharge comparator_enable short_delay
+ trim5 trim4 trim3 trim2 trim1 trim0
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half
+ ready dec pre_done

xsampler vdd vss vinp vinn vcalp vcaln xp xn sample_signal sample_cal sample_cross sample_short sampler

xdac vdd vss vcap xp xn precharge start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half dac

xcomparator vdd vss xp xn comparator_enable trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec short_delay comparator

xbias vdd vss pre_l pre_s vcap idet itimer icomp iramp bias
xdetector vdd vss prec vcap vref idet cross detector
xpretimer vdd vss start cross vref itimer iramp prec pre_l pre_s pre_done precharge pretimer

* estimated wire loads between blocks, about 0.2 fF/um
cwire_xp xp vss 20f
cwire_xn xn vss 20f
cwire_vcap vcap vss 15f
cwire_prec prec vss 5f
cwire_cross cross vss 3f
cwire_pre_l pre_l vss 5f
cwire_pre_s pre_s vss 5f
cwire_start start vss 5f
cwire_idet idet vss 5f
cwire_itimer itimer vss 5f
cwire_iramp iramp vss 5f
cwire_icomp icomp vss 10f
cwire_ready ready vss 5f
cwire_dec dec vss 5f
cwire_pre_done pre_done vss 5f
cwire_short_delay short_delay vss 5f
.ends
