# vfc_counter timing constraints

current_design vfc_counter

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Budget the synchronous ports against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports {gate_sel[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {gate_sel[*]}]
set_output_delay {*}$outside -max 4.0 [get_ports {count[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {count[*] valid}]

# fin and rst_n have no timing relation to clk and enter through two-flop
# synchronisers. Bound their wires to one period and drop their hold checks.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {fin rst_n}]
set_false_path -hold -from [get_ports {fin rst_n}]
