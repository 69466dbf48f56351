* the converter with its logic through d_cosim, for whole-converter benches
.include circuits/adc.sp

* A step that ngspice rejects after Icarus has taken an input is a time reversal
* in the shim, so each bridge hands its edge over once the edge has settled. dec
* goes 0.6 ns after its crossing, which is before ready starts to move.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model decision_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.6n fall_delay=0.6n
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim.vvp"] delay=100p

ato_logic [clk rst_n ready pre_done] [logic_clk logic_rst_n logic_ready logic_pre_done] to_logic
adecision_to_logic [dec] [logic_dec] decision_to_logic

alogic [logic_clk logic_rst_n logic_ready logic_dec logic_pre_done]
+ [logic_sample_signal logic_sample_cal logic_sample_cross logic_sample_short logic_precharge logic_comparator_enable
+ logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5
+ logic_positive0 logic_positive1 logic_positive2 logic_positive3 logic_positive4 logic_positive5 logic_positive6 logic_positive7 logic_positive8
+ logic_negative0 logic_negative1 logic_negative2 logic_negative3 logic_negative4 logic_negative5 logic_negative6 logic_negative7 logic_negative8
+ logic_positive_half logic_negative_half
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8 logic_code9
+ logic_raw0 logic_raw1 logic_raw2 logic_raw3 logic_raw4 logic_raw5 logic_raw6 logic_raw7 logic_raw8 logic_raw9 logic_raw10
+ logic_cal_done logic_late logic_timeout logic_short_delay] logic

afrom_logic [logic_sample_signal logic_sample_cal logic_sample_cross logic_sample_short logic_precharge logic_comparator_enable
+ logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5
+ logic_positive0 logic_positive1 logic_positive2 logic_positive3 logic_positive4 logic_positive5 logic_positive6 logic_positive7 logic_positive8
+ logic_negative0 logic_negative1 logic_negative2 logic_negative3 logic_negative4 logic_negative5 logic_negative6 logic_negative7 logic_negative8
+ logic_positive_half logic_negative_half
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8 logic_code9
+ logic_raw0 logic_raw1 logic_raw2 logic_raw3 logic_raw4 logic_raw5 logic_raw6 logic_raw7 logic_raw8 logic_raw9 logic_raw10
+ logic_cal_done logic_late logic_timeout logic_short_delay]
+ [sample_signal sample_cal sample_cross sample_short precharge comparator_enable
+ trim0 trim1 trim2 trim3 trim4 trim5
+ positive0 positive1 positive2 positive3 positive4 positive5 positive6 positive7 positive8
+ negative0 negative1 negative2 negative3 negative4 negative5 negative6 negative7 negative8
+ positive_half negative_half
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10
+ cal_done late timeout short_delay] from_logic

xadc vdd 0 vinp vinn vcalp vcaln vref_in
+ sample_signal sample_cal sample_cross sample_short precharge comparator_enable short_delay
+ trim5 trim4 trim3 trim2 trim1 trim0
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half
+ ready dec pre_done adc
