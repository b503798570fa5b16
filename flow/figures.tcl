set root [file normalize [file dirname [info script]]/..]
set results $root/build/flow/results/sky130hd/mode_decoder/base
set drc_report $root/build/flow/reports/sky130hd/mode_decoder/base/5_route_drc.rpt
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set config [open $root/flow/mode_decoder/config.mk]
set settings [read $config]
close $config

foreach file [list $results/6_final.odb $results/6_final.spef $drc_report] {
  if {![file exists $file]} {
    puts stderr "flow result missing: $file (run make flow)"
    exit 1
  }
}

# corners as the flow ran them
define_corners slow fast
foreach corner {slow fast} {
  regexp -line "^export [string toupper $corner]_LIB_FILES = \\$\\(KIT_LIB\\)/(\\S+)" $settings -> lib
  read_liberty -corner $corner $kit_lib/$lib
}
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $root/flow/mode_decoder/constraint.sdc

# the routed decoder keeps its six ports, supplies included
if {[llength [get_ports -quiet *]] != 6} {
  puts stderr "expected six ports on the routed decoder"
  exit 1
}
# an unconstrained path would leave a slack of infinity
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts stderr "no timed path at the $corner corner"
    exit 1
  }
  puts [format "worst_slack_setup_${corner}_ns = %.4f" $setup]
  puts [format "worst_slack_hold_${corner}_ns = %.4f" $hold]
  puts [format "worst_slack_${corner}_ns = %.4f" [expr {min($setup, $hold)}]]
}

set report [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $report]]
close $report
puts "violations = $violations"
