current_design sar_search

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# boundary cells of cal_logic
# Every input comes from an sg13g2_buf_1. Each output drives an sg13g2_buf_1 or an sg13g2_buf_2
# with an sg13g2_inv_1 beside it (about 5 fF), and 10 fF covers that with the wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n cmp}]
set_load 0.01 [all_outputs]

# port delays from the mean clock arrival at the registers, once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp is launched by the comparator clock, which rises with clk in the strobe cycle, and is read at
# the next rising edge. The StrongARM, its SR latch and the buffer get half the period, and the
# least delay is taken as none.
set_input_delay {*}$outside -max 25.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# The outputs set the DAC, the comparator gate and the hold switches through kit buffers. strobe moves
# on falling edges and must reach the sg13g2_and2_1 of the comparator clock 2 ns before clk rises.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous and released at any time. The synchroniser takes it, so it keeps a bound on
# its path to the clear pins and no hold check.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
