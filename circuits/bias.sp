.subckt bias_core vdd vss pbias ncascode nbias mirror_gate

* beta multiplier, weak inversion, about 100 nA a leg
xreference pbias pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u  $ gm/id 28 at 33 nA a finger
xdegenerated ncascode pbias degenerated vdd sg13_lv_pmos w=24u l=1u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u  $ eight times the reference
* 23 segments of 50 um, about 12 kohm each
xresistor1 vdd r1 vss rppd w=0.5u l=50u b=0
xresistor2 r1 r2 vss rppd w=0.5u l=50u b=0
xresistor3 r2 r3 vss rppd w=0.5u l=50u b=0
xresistor4 r3 r4 vss rppd w=0.5u l=50u b=0
xresistor5 r4 r5 vss rppd w=0.5u l=50u b=0
xresistor6 r5 r6 vss rppd w=0.5u l=50u b=0
xresistor7 r6 r7 vss rppd w=0.5u l=50u b=0
xresistor8 r7 r8 vss rppd w=0.5u l=50u b=0
xresistor9 r8 r9 vss rppd w=0.5u l=50u b=0
xresistor10 r9 r10 vss rppd w=0.5u l=50u b=0
xresistor11 r10 r11 vss rppd w=0.5u l=50u b=0
xresistor12 r11 r12 vss rppd w=0.5u l=50u b=0
xresistor13 r12 r13 vss rppd w=0.5u l=50u b=0
xresistor14 r13 r14 vss rppd w=0.5u l=50u b=0
xresistor15 r14 r15 vss rppd w=0.5u l=50u b=0
xresistor16 r15 r16 vss rppd w=0.5u l=50u b=0
xresistor17 r16 r17 vss rppd w=0.5u l=50u b=0
xresistor18 r17 r18 vss rppd w=0.5u l=50u b=0
xresistor19 r18 r19 vss rppd w=0.5u l=50u b=0
xresistor20 r19 r20 vss rppd w=0.5u l=50u b=0
xresistor21 r20 r21 vss rppd w=0.5u l=50u b=0
xresistor22 r21 r22 vss rppd w=0.5u l=50u b=0
xresistor23 r22 degenerated vss rppd w=0.5u l=50u b=0

xmirror_cascode pbias ncascode mirror vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the mirror drain at nbias
xmirror mirror mirror_gate vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm/id 23, l 4u for matching
xdiode_cascode ncascode ncascode nbias vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm/id 28, sets ncascode
xdiode nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm/id 23 at 100 nA

* start-up
* The hold capacitor keeps start low while the supply ramps, so xstart feeds the
* diode stack until xrelease, a copy of the reference, lifts start to vdd. Nothing
* flows once start sits at vdd, and start follows the ripple through xrelease.
xstart ncascode start vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, a few uA at most
xrelease start pbias vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one reference finger, 33 nA
xhold start vss cap_cmim w=8u l=8u  $ 100 fF against a few fF of coupling to vdd

* 1 pF holds pbias to vdd across the ripple and sets the loop's dominant pole
xfilter pbias vdd cap_cmim w=26u l=26u
.ends bias_core

.subckt bias_outputs vdd vss pre_l pre_s ich idet itimer icomp iramp pbias ncascode nbias

* cascode bias, 0.25 V of drain headroom for the output mirrors
xpcascode pcascode pcascode vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gm/id 8, 0.25 V above the cascodes' vgs
xpcascode_cascode pcascode ncascode pcascode_tail vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcascode_sink pcascode_tail nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The output legs kick pcascode when their drains swing, so it is held with 0.5 pF.
xpcascode_filter pcascode vdd cap_cmim w=18u l=18u

* ichs, 3.33 times the reference
* Each leg is switched by an NMOS at its output. Off, its gate is at 0 V with ich near
* vref, which leaks far less than a PMOS cascode at zero gate drive.
xichs_mirror ichs_source pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u  $ 10 reference fingers
xichs_cascode ichs_drain pcascode ichs_source vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gm/id 27 at 330 nA
xichs_switch ichs_drain ichs_on ich vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, 0.13 fC off injection
xichs_inverter ichs_off pre_s vdd vss bias_inverter
xichs_driver ichs_on ichs_off vdd vss bias_inverter

* ichl
xichl_mirror ichl_source pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=40 as=7.88p ad=7.58p ps=58.2u pd=55.6u  $ l of the reference, 40 fingers for about 0.5 us of phase one at slow_cold
xichl_cascode ichl_drain pcascode ichl_source vdd sg13_lv_pmos w=18u l=0.5u ng=5 as=3.6p ad=3.6p ps=23.6u pd=23.6u  $ about the density of the ichs cascode
xichl_switch ichl_drain ichl_on ich vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xichl_inverter ichl_off pre_l vdd vss bias_inverter
xichl_driver ichl_on ichl_off vdd vss bias_inverter

* tc ramp current, a scaled copy of the ichl leg
* It shares the ichl gate, cascode and switch drive, so ichl x tc is a finger ratio
* times the pretimer's capacitor ratio and the reference's own spread cancels.
xramp_mirror ramp_source pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u  $ a quarter of ichl
xramp_cascode ramp_drain pcascode ramp_source vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ the density of the ichs cascode
xramp_switch ramp_drain ichl_on iramp vss sg13_lv_nmos w=0.22u l=0.13u as=0.075p ad=0.075p ps=1.12u pd=1.12u  $ ichl's switch scaled

* reference sinks, 200 nA each, cascoded by ncascode
xdetector_cascode idet ncascode detector_tail vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdetector_sink detector_tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ two diode fingers
xtimer_cascode itimer ncascode timer_tail vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xtimer_sink timer_tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcomparator_cascode icomp ncascode comparator_tail vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcomparator_sink comparator_tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends bias_outputs

.subckt bias_inverter y a vdd vss
* enable driver
* l 0.5u softens the switch edges to about 1 ns. With l 0.13u the legs switched
* in 100 ps and ngspice stopped with a time step too small on pbias.
xn y a vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bias_inverter

.subckt bias vdd vss pre_l pre_s ich idet itimer icomp iramp
* The core's mirror gate is a port only so that the loop bench can cut it.
xcore vdd vss pbias ncascode nbias nbias bias_core
xoutputs vdd vss pre_l pre_s ich idet itimer icomp iramp pbias ncascode nbias bias_outputs
.ends bias
