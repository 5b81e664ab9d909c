# Routed timing at one corner

# Load the final design with its extracted parasitics
# The SPEF goes in before the SDC, which takes the mean clock arrival from the
# loaded parasitics.
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TAHVEN_SDC)

# Report what the bench reads
proc result {name value} {
  puts [format "result %s %.4f" $name $value]
}

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

result setup_slack_ns [sta::worst_slack -max]
result hold_slack_ns [sta::worst_slack -min]

# Delay from the sclk port to each ser8 port
foreach delay {max min} {
  foreach port [get_ports {ser8[*]}] {
    set path [find_timing_paths -to $port -path_delay $delay]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    result "sclk_to_[get_name $port]_$delay" $arrival
  }
}
