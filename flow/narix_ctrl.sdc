# CLOCKS
# ref is the receiver clock that clocks div4 and the detector's retiming flop, 400 MHz at the top
# of the range. clk_div is ref over four, late by div4 and its buffer: 0.215 ns at fast and 0.407 ns
# at slow (schematic, flow/div4_latency.sp). One SDC serves both corners, so it takes the fast
# figure as the early latency and the slow one as the late latency.
create_clock -name ref -period 2.5 -waveform {0 1.25}
create_clock -name clk_div -period 10 -waveform {0 5} [get_ports clk_div]
set_clock_latency -source -early 0.21 [get_clocks clk_div]
set_clock_latency -source -late 0.41 [get_clocks clk_div]

# APB clock at the top of its range
create_clock -name pclk -period 5 -waveform {0 2.5} [get_ports pclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk_div pclk}]
}

# Every crossing goes through a synchroniser or a toggle handshake.
set_clock_groups -asynchronous -group {ref clk_div} -group {pclk}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DETECTOR INPUTS
# pd_late and overrun leave the core's retiming flop on the falling ref edge, so setup gets half a
# ref period plus the clk_div insertion and hold gets half a period less it. The flop's clock to
# output is 0.179 ns at fast and 0.342 ns at slow (schematic, flow/bbpd_clock_to_output.sp), but its
# clock pd_clk falls 0.126 ns (fast) and 0.250 ns (slow) ahead of clk (pd_clk_lead_fall of the
# rx_buffer bench), so pd_late moves 0.053 and 0.092 ns after the falling ref.
set_input_delay -clock ref -clock_fall -max 0.10 [get_ports {pd_late overrun}]
set_input_delay -clock ref -clock_fall -min 0.05 [get_ports {pd_late overrun}]

# CODE OUTPUTS
# The code bank takes the codes on the strobe two ref periods after the clk_div edge. The output
# delay is the bank flop's setup and the route to it. sel_ready goes with the select word.
set code_ports [get_ports {count[*] invert bypass coarse_sel[*] fine_sel[*] sel_ready run}]
set_output_delay -clock ref -max 0.20 $code_ports
set_output_delay -clock ref -min 0.00 $code_ports
set_multicycle_path -setup 2 -from [get_clocks clk_div] -to [get_clocks ref]
set_multicycle_path -hold 1 -from [get_clocks clk_div] -to [get_clocks ref]

# locked goes to the lanes, which take it on their own clock after half a clk_div period.
set_output_delay -clock clk_div 5.0 [get_ports locked]

# APB
set_input_delay -clock pclk 1.5 [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay -clock pclk 1.5 [get_ports {prdata[*] pready}]

# RESETS
# Both resets are released through synchronisers on their own clocks.
set_false_path -from [get_ports {rst_n presetn}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
