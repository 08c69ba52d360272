# Sign-off timing of the routed GEC logic, one Liberty corner for each check
set results $::env(WORK_HOME)/results/ihp-sg13g2/gec/base
set reports $::env(WORK_HOME)/reports/ihp-sg13g2/gec/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

foreach needed [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
  if {![file exists $needed]} {
    puts "missing $needed"
    exit 1
  }
}

# DESIGN
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(KEIVO_ROOT)/flow/gec.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
# Setup is judged at the slow corner and hold at the fast one, each with the
# derate of the constraints.
set setup [sta::worst_slack_corner [sta::find_corner slow] max]
set hold [sta::worst_slack_corner [sta::find_corner fast] min]
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# ROUTING
set drc [open $reports/5_route_drc.rpt]
set routing [regexp -all -line {^\s*violation type} [read $drc]]
close $drc
set antennas [check_antennas]

puts "drc_violations = $routing"
puts "antenna_violations = $antennas"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = [expr {$routing + $antennas}]"
