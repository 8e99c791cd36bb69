# 50 MHz control clock
create_clock -name clk -period 20.0 [get_ports clk]

# Once the tree is built (post_cts.tcl, report.tcl) the clock is propagated,
# so that port delays count from the clock port as the tree delivers it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CHIP PORTS
# Driven and sampled by the chip's own logic on the same clock
set chip_inputs [get_ports {rst_n en start trim_offset[*] trim_gain[*] trim_curve[*]}]
set chip_outputs [get_ports {ready busy done error temp[*] raw[*]}]
set_input_delay -clock clk 4.0 $chip_inputs
set_output_delay -clock clk 4.0 $chip_outputs

# CORE PORTS
# ldo_en, ring_en, clr and arm drive the analog core, which has no clock; they
# keep the chip ports' budget.
set_output_delay -clock clk 4.0 [get_ports {ldo_en ring_en clr arm}]

# stop is asynchronous and enters the two-flop synchroniser, and the count and
# ovf are frozen at the window's close, at least two cycles before the
# synchronised stop captures them. They keep a one-period bound without a
# hold check.
set core_inputs [get_ports {stop count[*] ovf}]
set_max_delay -ignore_clock_latency 20.0 -from $core_inputs
set_false_path -hold -from $core_inputs

# DERATE
# 5 % on cell and net delays at every corner
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
