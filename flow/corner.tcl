read_liberty $::env(CORNER_LIB)
read_db $::env(CORNER_ODB)
set ::clock_tree_built 1
read_sdc $::env(CORNER_SDC)
read_spef $::env(CORNER_SPEF)

# annotation and constraints
# Outputs that drive nothing, such as the tree's dummy loads, have no parasitics and are listed.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical * -filter "direction==output"] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "NULL" || [llength [sta::net_load_pins $net]] == 0} {
    puts "unloaded [get_full_name $pin]"
  }
}
if {[check_setup -verbose]} {
  puts "check_setup clean"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4

# release paths
foreach port {rst_n en} {
  foreach delay {max min} {
    foreach end [find_timing_paths -from [get_ports $port] -path_delay $delay -group_path_count 100 -endpoint_path_count 1] {
      puts "release $port $delay [get_full_name [[$end path] pin]] [$end check_role] [sta::format_time [$end slack] 4]"
    }
  }
}

puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
