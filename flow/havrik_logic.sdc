# Havrik loop logic, in ps and fF (asap7)

# Clocks
# tcr is the divided DCO, also about 250 MHz, with no phase relation to the reference
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name tcr -period 4000 [get_ports tcr]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set half_period [expr {[get_property [get_clocks ref_clk] period] / 2.0}]

# Derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]

# The detector decides on the rising edge and the logic samples early on the falling
# edge. Its clock-to-output is 74 ps at ss in the characterisation, and we allow 500 ps
# because a decision taken near zero phase resolves later, and the wire adds to it.
set_input_delay 500 -clock ref_clk [get_ports early]

# The host drives the register port from the rising edge of ref_clk
set_input_delay [expr {$half_period / 2}] -clock ref_clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# Outputs
# The codes leave on the falling edge, and the DCO, divider and host must see them settled
# 1 ns ahead of the next rising edge. reg_rdata is read by the host on that edge.
set_output_delay [expr {$half_period / 2}] -clock ref_clk [all_outputs]
set_load 1.0 [all_outputs]

# Reset
# rst_n is asynchronous to both clocks. Its removal is not timed, and the max delay keeps
# its spread over the flops within half a period.
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_max_delay $half_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings
# tcr to ref_clk: the 6-bit Gray count and ref_lost each pass two flops. The max delay
# keeps the Gray bits' skew well under one tcr period, so a read is never off by more
# than one count. ref_lost also reaches lock, lol and STATUS without a flop.
set_max_delay -ignore_clock_latency $half_period -from [get_clocks tcr] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks tcr] -to [get_clocks ref_clk]

# ref_clk to tcr: the reference toggle passes a synchroniser, and watch and run_req clear
# tcr flops asynchronously
set_max_delay -ignore_clock_latency $half_period -from [get_clocks ref_clk] -to [get_clocks tcr]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks tcr]
