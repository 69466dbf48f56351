* pre-charge core and dac, with every dac bit held on the bus
xbias vdd 0 pre_l pre_s vcap idet itimer icomp iramp bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xpretimer vdd 0 start cross vref_in itimer iramp prec pre_l pre_s pre_done precharge pretimer
xdac vdd 0 vcap xp xn precharge start
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 dac

* control driver on the bench supply, as the logic drives precharge and sampling
rcontrol control control_in 1k
xcontrol_n1 control_b control_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcontrol_p1 control_b control_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcontrol_n2 precharge control_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcontrol_p2 precharge control_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The sampler tracks the input common mode while precharge is high and holds xp and xn
* after it, because floating sampled nodes near 0 V would let the off connect switches
* drain the bus.
xsampler vdd 0 input_p input_n input_p input_n xp xn precharge settle 0 0 sampler

* The calibration switches also track the common mode for the first 0.4 us, so
* that xp and xn have a path at an operating point taken at the full supply.
vsettle settle 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
vcommon common 0 0.55
rinput_p common input_p 1k
rinput_n common input_n 1k

* comparator's delay line as the icomp load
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

vreference reference 0 {vref}
rreference reference vref_in 1k
