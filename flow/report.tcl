# Sign-off timing of the routed GEC logic at one Liberty corner, and its routing checks
set results $::env(WORK_HOME)/results/ihp-sg13g2/gec/base
set reports $::env(WORK_HOME)/reports/ihp-sg13g2/gec/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set corner $::env(TIMING_CORNER)
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

foreach needed [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
  if {![file exists $needed]} {
    puts "missing $needed"
    exit 1
  }
}

# DESIGN
read_liberty $platform/lib/$liberty
read_db $results/6_final.odb
read_sdc $::env(KEIVO_ROOT)/flow/gec.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
# Setup is judged at the slow corner and hold at the fast one, each with the
# derate of the constraints.
if {$corner eq "slow"} {
  report_checks -path_delay max -format full_clock_expanded
  puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
} else {
  report_checks -path_delay min -format full_clock_expanded
  puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]

  # ROUTING
  set drc [open $reports/5_route_drc.rpt]
  set routing [regexp -all -line {^\s*violation type} [read $drc]]
  close $drc
  set antennas [check_antennas]
  puts "drc_violations = $routing"
  puts "antenna_violations = $antennas"
  puts "violations = [expr {$routing + $antennas}]"
}
