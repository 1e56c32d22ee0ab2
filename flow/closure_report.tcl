# Runs at the end of the finish stage, on the routed design with its extracted
# parasitics. The stock report gives only the worst slack over all corners.
set report [open [file join $::env(REPORTS_DIR) 6_finish_closure.rpt] w]

# SLACK BY CORNER
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "setup_slack $corner [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack $corner [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# OPEN NETS
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}

set floating 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm isInputSignal] && [$iterm getNet] == "NULL" } {
      incr floating
    }
  }
}

puts $report "unrouted_nets $unrouted"
puts $report "floating_inputs $floating"
close $report
