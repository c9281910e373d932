source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# UNTIMED PORTS
# A signal port that no constrained path crosses is counted, because its slack would not show.
set untimed 0
foreach port [get_ports *] {
  if { [get_property $port direction] in {power ground} } {
    continue
  }
  if { [llength [find_timing_paths -through $port -path_delay min_max]] == 0 } {
    puts "untimed port [get_full_name $port]"
    incr untimed
  }
}
puts "report: untimed_ports = $untimed"

# SLACK AT EACH CORNER
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
  puts "report: setup_$corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "report: hold_$corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
