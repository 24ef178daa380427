# after detailed routing: signal nets with two or more pins and no wire, for flow/run_flow.sh
set unrouted 0
set nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  incr nets
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set fh [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
puts $fh "nets $nets"
puts $fh "unrouted_nets $unrouted"
close $fh
