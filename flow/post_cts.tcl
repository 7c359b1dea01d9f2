# port delays count from the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
read_sdc $::env(OPAL_SDC)

# The clocks that run in standby set the logic's standby power. The tree on clk_ref (two divider flops)
# and the delay buffers that match clk_logic's ungated leaves to the gated trees' latency are removed,
# so hold repair pads the few data paths that leave those leaves, and those paths hold still in standby.
set standby_buffers {}
foreach cell [get_cells -quiet {delaybuf_* clkbuf_*clk_ref}] {
    lappend standby_buffers [get_full_name $cell]
}
if {[llength $standby_buffers] > 0} {
    remove_buffers {*}$standby_buffers
}

repair_timing_helper
detailed_placement
check_placement -verbose
