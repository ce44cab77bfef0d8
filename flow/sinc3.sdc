# sinc3: clk is the bench clock ck, 2.56 MHz
set period 390.625
create_clock -name clk -period $period [get_ports clk]
# jitter moves both edges of a hold check alike, so hold gets a smaller margin than setup
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# bs changes half a period after ck rises (decision after p1d falls, latched before p2); rst is released in p1
set_input_delay -clock clk -max [expr {0.5 * $period + 20.0}] [get_ports bs]
set_input_delay -clock clk -min [expr {0.5 * $period}] [get_ports bs]
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 5.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [list [get_ports bs] [get_ports rst_n]]
set_load 0.01 [all_outputs]

# 5 % on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
