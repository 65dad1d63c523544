# dll_ctrl on asap7: times in ps, loads in fF

# clocks
create_clock -name clk_div -period 4444 [get_ports clk_div]

# The logic bench runs pclk at up to twice clk_div (its crossing cases at 1.8 GHz), so pclk is
# constrained at twice clk_div's highest frequency.
create_clock -name pclk -period 2222 [get_ports pclk]

# loads and drivers
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# A coarse line drives a one-fin switch gate in each of the 16 stages and runs along the line,
# a fine line drives one.
set_load 4 [get_ports c[*]]
set_load 2 [get_ports {f[*] pre[*] cp_en locked fail prdata[*] pready pslverr}]

# The core registers its flags and comparators on clk_div's rising edge and the logic samples
# them on the falling edge, so they have half a period, 2.2 ns, whatever our clock tree delay.
# We give the core's flops and wires 1 ns of it.
set core_inputs [get_ports {late_seen early_seen guard cmp_hi cmp_lo}]
set_input_delay -clock clk_div -max 1000 $core_inputs
set_input_delay -clock clk_div -min 0 $core_inputs

# band lines, presets, pump enable and status into the core
set core_outputs [get_ports {c[*] f[*] pre[*] cp_en locked fail}]
set_output_delay -clock clk_div -max 1000 $core_outputs
set_output_delay -clock clk_div -min 0 $core_outputs

# The APB side is clocked by pclk through a tree like ours, so its budgets (30 % of the period
# outside) count from the mean arrival of pclk at our registers once the tree is built.
source /opt/signoff/sdc.tcl
set apb [at_mean_arrival pclk]
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay {*}$apb -max 667 $apb_inputs
set_input_delay {*}$apb -min 0 $apb_inputs
set_output_delay {*}$apb -max 667 $apb_outputs
set_output_delay {*}$apb -min 0 $apb_outputs

# rst_n asserts at any time and reaches only reset synchronisers, which release on their own
# clock. It keeps a bound for its release, and hold has no meaning for it.
set_input_delay -clock clk_div -max 1000 [get_ports rst_n]
set_input_delay -clock clk_div -min 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The two clocks are unrelated, and every path between them ends in a synchroniser: a toggle or
# handshake request, the handshake's data, a level or a reset synchroniser. Each is held to one
# period of its destination clock without clock latency, so that handshake data are settled
# before their request is seen two flops later. Hold has no meaning between unrelated clocks.
set_max_delay -ignore_clock_latency 4444 -from [get_clocks pclk] -to [get_clocks clk_div]
set_max_delay -ignore_clock_latency 2222 -from [get_clocks clk_div] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks pclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
