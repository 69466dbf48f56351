current_design control

# clk is the converter's 300 kHz sample clock.
create_clock -name clk -period 3333.333 [get_ports clk]

# ready is the comparator's self-timed strobe, one rising edge a decision. Its
# cycle is set by the comparator's delay line, and adc_dc converts eleven
# decisions in 734 ns at fast_hot with short delays of 0.72 of the long one, so
# the fastest cycle is near 60 ns. The period is taken at 50 ns to stay under it.
create_clock -name ready -period 50 [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dec leads ready by 1.2 ns at fast_hot and holds until the next decision, more
# than 20 ns later. A decision on a residue near zero can lead by less (down to
# nothing in the power bench at typical), which this bound does not cover.
set_input_delay -clock ready -max [expr 50 - 1.2] [get_ports dec]
set_input_delay -clock ready -min 20 [get_ports dec]

# The sequencer takes a decision on ready only while the comparator runs, no
# sooner than 20 ns after the falling clk edge that starts it and no later than
# 250 ns before the rising edge that captures the code, since a conversion ends
# within 1400 ns of the 1667 ns low half. Each crossing keeps that bound, and has
# no hold check, because the edges of the two clocks never meet.
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ready]
set_max_delay 250 -ignore_clock_latency -from [get_clocks ready] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ready]
set_false_path -hold -from [get_clocks ready] -to [get_clocks clk]

# pre_done comes from the pretimer with no relation to clk, and rst_n is
# released at any time; both keep a bound to every register.
set_max_delay 10 -from [get_ports {pre_done rst_n}]
set_false_path -hold -from [get_ports {pre_done rst_n}]

# Every output that drives an analog switch must follow the edge that moves it
# within 10 ns, well inside the comparator's 80 ns settling delay. The codes and
# flags are read by the system later in the clk period.
set_max_delay 10 -to [get_ports {positive[*] negative[*] positive_half negative_half short_delay comparator_enable trim[*] sample_signal sample_cal sample_cross sample_short precharge}]
set_max_delay 100 -to [get_ports {code[*] raw_code[*] cal_done late timeout}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
