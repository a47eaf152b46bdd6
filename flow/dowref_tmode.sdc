current_design dowref_tmode

# the tester's TCK, fastest 20 ns
set clk_period 20.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# pins arrive through the die's input pad; the level shifters are thin-oxide gates plus wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# TDI: a tester places its edges within about 2 ns of the programmed time, and the pad
# and board add up to 2 ns more; it holds TDI at least 1 ns past the rising TCK
set_input_delay -max 4.0 -clock tck [get_ports tdi]
set_input_delay -min 1.0 -clock tck [get_ports tdi]

# RST_N is asynchronous from the power-on reset: only its release is synchronised
# (rst_sync), so bound its wire and drop removal, which the two flip-flops absorb
set_input_delay 0.0 -clock tck [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd, tsel, fs feed unclocked level shifters: settled 2 ns before the next edge leaves
# them most of a period, and nothing there holds on TCK
set_output_delay -max 2.0 -clock tck [all_outputs]
set_output_delay -min 0.0 -clock tck [all_outputs]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
