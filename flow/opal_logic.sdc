source /opt/signoff/sdc.tcl

# the top of the reference range, and fb at the highest band's 11.5964 GHz (ff, vctrl = vdd) over 32
set ref_period 3.122
set fb_period 2.759
set logic_period [expr {4 * $ref_period}]

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]

# The divided clock is defined on the buffer after the divider's flop, because the tree builder fails on a
# clock defined at a flop's own output. It reaches clk_core, clk_power and clk_registers through the AND
# gates of the three clock gates, which get no clocks of their own. In the flow's two-corner session a
# generated clock on a gate takes the slow corner's latency at the fast one, and the flow then inserts
# about 300 hold buffers that one corner at a time shows to be needless.
create_generated_clock -name clk_logic -source [get_ports clk_ref] -divide_by 4 [get_pins divider.root/X]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The Gray count crosses from fb into a two-flop synchroniser on the logic clock. Its bits must arrive within
# one fb period of each other, so that a sample is never more than one count away, and no hold check applies.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_logic] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_logic]

# near, vlo, vhi and standby are asynchronous and enter through synchronisers. Each must reach its first
# stage within one reference period, and has no hold check. The zero input delay on clk_ref only gives the
# bound a start.
set flags [get_ports {near vlo vhi standby}]
set_input_delay 0.0 -clock clk_ref $flags
set_max_delay -ignore_clock_latency -from $flags $ref_period
set_false_path -hold -from $flags

# The register port and rst_n come from system registers on the logic clock, and the control outputs go to
# the analog blocks and the system registers. Each side gets 30 % of the logic cycle, counted from the logic
# clock's mean arrival at its registers, as a neighbouring block on the same clock would see it.
set outside [at_mean_arrival clk_logic]
set system_inputs [get_ports {rst_n addr[*] wdata[*] we}]
set_input_delay {*}$outside -max [expr {0.3 * $logic_period}] $system_inputs
set_input_delay {*}$outside -min 0.0 $system_inputs
set_output_delay {*}$outside -max [expr {0.3 * $logic_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The release of rst_n is asynchronous to the divider (clk_ref) and the Gray counter (fb). Either counter
# starts one edge later at worst, and nothing reads them until the logic has left reset through reset_sync.
set_false_path -from [get_ports rst_n] -to [get_clocks {clk_ref fb}]
