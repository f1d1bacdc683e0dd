# lna_cal at 100 MHz. Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

set clk_period 10.0
# shares of the period outside the block: the product's pins and every output 20 %. cmp_clk leaves within
# 15 % of the period and the comparator's out is valid 5 ns after it rises (interface.md, cmpaz): cmp_out 65 %
set io_share 0.2
set strobe_share 0.15
set cmp_delay 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set product_inputs [get_ports {rst_n en cal auto quick listen cin_pin[*] cmid_pin[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_share}] $product_inputs
set_input_delay {*}$outside -min 0 $product_inputs
set_input_delay {*}$outside -max [expr {$clk_period * $strobe_share + $cmp_delay}] [get_ports cmp_out]
set_input_delay {*}$outside -min 0 [get_ports cmp_out]
set_output_delay {*}$outside -max [expr {$clk_period * $io_share}] [get_ports {listen_lna cin_lna[*] cmid_lna[*] det_en az done}]
set_output_delay {*}$outside -max [expr {$clk_period * (1 - $strobe_share)}] [get_ports cmp_clk]
set_output_delay {*}$outside -min 0 [all_outputs]
