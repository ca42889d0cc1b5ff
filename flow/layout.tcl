# Layout checks of the final ctrl database

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# rerun the router's rule check on the filled layout
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
set category [$block findMarkerCategory DRC]
if { $category == "NULL" } {
  error "the rule check left no marker category"
}
puts "drc_markers = [$category getMarkerCount]"

# count antenna violations
set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]
puts "antenna_nets = $antenna_nets"

# count signal nets that connect pins but carry no wire
set unrouted 0
set routed_nets 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terms [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terms < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  } else {
    incr routed_nets
  }
}
puts "routed_nets = $routed_nets"
puts "unrouted_nets = $unrouted"
puts "design_is_routed = [$block designIsRouted 1]"

# report size for the log
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "die_um = [expr { [$die dx] / double($micron) }] x [expr { [$die dy] / double($micron) }]"
set cells 0
set logic_cells 0
foreach inst [$block getInsts] {
  incr cells
  if { ![string match sg13g2_fill_* [[$inst getMaster] getName]] } {
    incr logic_cells
  }
}
puts "instances = $cells"
puts "logic_cells = $logic_cells"
