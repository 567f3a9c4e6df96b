# unrouted nets of a routed block

# input
if { ![info exists ::env(ROUTE_ODB)] || ![file readable $::env(ROUTE_ODB)] } {
  puts stderr "unrouted: ROUTE_ODB must name a readable .odb file"
  exit 1
}
read_db $::env(ROUTE_ODB)
set block [ord::get_db_block]

# count signal nets with two or more pins and no wire
set signal_nets 0
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins < 2 } {
    continue
  }
  incr signal_nets
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts "unrouted: [$net getName]"
  }
}

# results
# design_is_routed is the router's own verdict, printed beside the count so
# that the two can be compared.
puts "result signal_nets $signal_nets"
puts "result unrouted_nets $unrouted"
puts "result design_is_routed [design_is_routed]"
