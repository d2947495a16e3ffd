# CLAMON logic constraints
# asap7 times are in ps and loads in fF.
current_design clamon_logic

# Clock periods
set ref_period 4000
# Fastest divided clock: range_high 8.843 GHz at ff (bench vco, schematic ring with 0.15 fF wire load)
# over the least N of 10 is 884.3 MHz. The slow corner keeps the same period, although its ring is slower.
set div_period 1131

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# Derate every cell and net by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load the pins
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# Monitor words and the register bus arrive on ref_clk, and every output leaves on it. Once the tree
# is built, the budgets count from the mean ref_clk arrival at the registers, as sign-off times them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set synchronous_inputs [get_ports {mon[*] bus_sel bus_wr bus_addr[*] bus_wdata[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $ref_period}] $synchronous_inputs
set_input_delay {*}$outside -min 0 $synchronous_inputs
set_output_delay {*}$outside -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous and reaches only the ref_clk reset synchroniser. Its wire is bounded by one
# fastest divided period, and its hold check is dropped because the synchroniser takes its release.
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The clocks are asynchronous and cross in two places, each into two flip-flops: the Gray count from
# div_clk to ref_clk, and the synchronised reset from ref_clk into the div_clk reset synchroniser. Each
# crossing is bounded by one fastest divided period, so that a Gray sample sees at most one bit change,
# and its hold check is dropped.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
