# katmar_bist: 10 ns clock; ports against the macro's and the tester's budgets
current_design katmar_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_propagated_clock [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.010 [all_outputs]

# the macro captures CE WE A D TRIM at CLK rise: setup 0.2 ns, hold 0.1 ns
set macro_in [get_ports {ce we a[*] d[*] trim[*]}]
set_output_delay -clock clk -max 0.2 $macro_in
set_output_delay -clock clk -min -0.1 $macro_in

# Q valid 5 ns after CLK at the worst corner; no credit for its hold
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]

# tester side
set_input_delay -clock clk -max 2.0 [get_ports {rst_n test_en}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n test_en}]
set_output_delay -clock clk -max 2.0 [get_ports {pass done code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {pass done code[*]}]
