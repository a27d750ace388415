# signal nets with two or more pins and no routed wire
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    lappend unrouted [$net getName]
  }
}

set report [open $::env(REPORTS_DIR)/6_unrouted.rpt w]
foreach name $unrouted {
  puts $report "unrouted net $name"
}
puts $report "unrouted nets [llength $unrouted]"
close $report
