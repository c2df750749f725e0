current_design copsa_wake

# read clock, 100 MHz
# The registers run on clk's falling edge, through the clock-blocking nand and the or that
# ready holds high, and the clock propagates through both gates.
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk sae}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd bias_ok}]
set_load 0.040 [get_ports {pre_n sae_g ready}]
set_load 0.015 [get_ports evaluate]
set_load 0.010 [get_ports {force pd_bias}]

# ready and force settle between the clk fall that launches them and the next clk rise
set_output_delay 1.0 -clock clk [get_ports {ready force}]

# sae to sae_g
# The sense-enable gate is part of the 1.5 ns from sae to q. Its nand3_2 and inv_4 take about
# 0.28 ns at ss into 40 fF, where a mapped and3_1 would take about 0.7 ns.
set_max_delay 0.5 -from [get_ports sae] -to [get_ports sae_g]

# bias_ok
# It comes from the bias's current detector with no relation to clk, and only the
# synchroniser's first stage samples it. The bound keeps the wire short of a period.
set_max_delay 5.0 -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]

# pd
# It is an asynchronous reset and clock block. Every register's input is at its reset value
# when pd falls, bias_ok aside, which the synchroniser takes, so the release has no recovery
# or removal check against clk. Its paths to the outputs and the reset pins keep a bound.
set_max_delay 5.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
