# Control logic constraints

# Define the clocks
# Times are in ps and loads in fF, the units of the ASAP7 Liberty. div runs at the fastest rate that any
# band gives at N = 13 (14.8 GHz at ff and -40 C), and is high for one prescaler cycle of four periods.
create_clock -name ref_clk -period 4000 -waveform {0 2000} [get_ports ref_clk]
create_clock -name div -period 870 -waveform {0 270} [get_ports div]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the ports
set async_inputs [get_ports {por_n wide on_ref}]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {pd hold trim[*] band[*] p[*] s[*] div_rstb sel_ref clear wide_sel locked cal_fail ref_lost}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $async_inputs $bus_inputs]
set_load 5 [all_outputs]

# Time the APB port on ref_clk
set_input_delay -max 1000 -clock ref_clk $bus_inputs
set_input_delay -min 0 -clock ref_clk $bus_inputs
set_output_delay -max 1000 -clock ref_clk $bus_outputs
set_output_delay -min 0 -clock ref_clk $bus_outputs

# Bound the outputs to the analog blocks
# The analog blocks take these as levels with no clock of their own, and hold, sel_ref and pd also come
# from the div domain, so each output is bounded from its launching edge instead.
set_max_delay 1000 -to $analog_outputs

# Bound the asynchronous inputs
# wide and on_ref enter two-flip-flop synchronizers and por_n enters the reset synchronizers. 500 ps
# keeps most of the 2 ns between the setting of wide and the falling edge that samples it. Hold is not
# checked because the synchronizers take any arrival time.
set_max_delay 500 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the clock-domain crossings
# Each crossing is a reset or enters a two-flip-flop synchronizer, either as a single bit or as a Gray
# count sampled away from the edges that coincide in lock. Instead of asynchronous clock groups, each
# direction keeps a bound of one div period with clock latency ignored, so that the bits of a Gray
# count never arrive more than one step apart. Hold is not checked across, for the same reason as above.
set_max_delay 870 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_max_delay 870 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
