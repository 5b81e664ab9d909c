# tx_ctrl constraints

# Clocks from tx_clkdiv
# Both rise together at time 0. The word clock is written as exactly two
# sclk periods, because OpenSTA would otherwise expand the two periods to a
# common multiple and time the crossings against a few picoseconds.
create_clock -name sclk -period 3.333 -waveform {0 1.6665} [get_ports sclk]
create_clock -name wclk -period 6.666 -waveform {0 3.333} [get_ports wclk]

# Forward the comparator clock
# tx_seq gates the inverted wclk onto cmp_clk, which clocks the comparator.
# It is a clock on its port, so it is not timed as data against wclk.
create_generated_clock -name cmp_clk -source [get_ports wclk] -divide_by 1 -invert [get_ports cmp_clk]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load every port
# ser8 drives 40 fF of route and tx_mux21's input (about 10 fF), and every
# other output about 50 fF of route to the analog blocks.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.050 [all_outputs]

# Time inputs and lane controls against the word clock
# The logic around tx_ctrl is clocked by a tree of its own, so these ports
# count from the mean arrival of wclk at the registers once the tree is built,
# not from the wclk pin. The ser8 hand-off counts from the sclk pin.
set data_inputs [get_ports {rst_n addr[*] wdata[*] we data_in[*] cmp_out}]
set lane_outputs {}
foreach port [all_outputs] {
  if {![string match {ser8*} [get_name $port]] && [get_name $port] ne "cmp_clk"} {
    lappend lane_outputs $port
  }
}
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival wclk]
set_input_delay {*}$word_clock -max 2.0 $data_inputs
set_input_delay {*}$word_clock -min 0.0 $data_inputs
set_output_delay {*}$word_clock -max 2.0 $lane_outputs
set_output_delay {*}$word_clock -min 0.0 $lane_outputs

# Give the word two sclk periods into tx_ser16
# tx_ser16 loads ser8 and upper from the word only at the sclk edge that
# coincides with the wclk edge, where its load is true alone, so a word launched
# by wclk is taken two sclk periods later. The hold check stays at the shared
# edge (-end counts sclk periods). The reset release gets the same two periods
# into the rising sclk flops: it comes with hs_en low through the settle, so a
# release that misses the first edge moves ser8 by one sclk period while no leg
# is driven. The falling-edge sample of the word toggle keeps its half period.
set_multicycle_path -setup 2 -from [get_clocks wclk] -rise_to [get_clocks sclk]
set_multicycle_path -hold 1 -end -from [get_clocks wclk] -rise_to [get_clocks sclk]

# Let the reset release reach the falling-edge sample in two sclk periods
# That flop samples the word toggle, which holds the flop's own reset value until
# the wclk edge after the release, so either falling edge may take the release.
set_multicycle_path -setup 2 -from [get_ports rst_n] -fall_to [get_clocks sclk]
set_multicycle_path -hold 1 -end -from [get_ports rst_n] -fall_to [get_clocks sclk]

# Hand ser8 to tx_mux21
source [file join $::env(TAHVEN_FLOW_DIR) ser8_handoff.sdc]
