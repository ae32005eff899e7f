# Routes every pin of a placed block to a pin on the die's edge beside it, and prints the router's violations and
# which nets got wires. The block's LEF must give its pins USE SIGNAL, since the router leaves supply nets to the
# power grid: openroad -no_init -no_splash -exit route_block.tcl, with TECH_LEF, SITE_LEF, BLOCK_LEF, CELL and
# RUN_DIR set.

read_lef $env(TECH_LEF)
read_lef $env(SITE_LEF)
read_lef $env(BLOCK_LEF)

# a top level with one port for each pin of the block
set master [[ord::get_db] findMaster $env(CELL)]
set names {}
foreach term [$master getMTerms] { lappend names [$term getName] }
set netlist [file join $env(RUN_DIR) top.v]
set out [open $netlist w]
puts $out "module top ([join $names {, }]);"
foreach name $names { puts $out "  inout $name;" }
set joins {}
foreach name $names { lappend joins ".$name\($name\)" }
puts $out "  $env(CELL) block ([join $joins {, }]);\nendmodule"
close $out
read_verilog $netlist
link_design top

initialize_floorplan -die_area {0 0 200 120} -core_area {10 10 190 110} -site CoreSite
make_tracks
place_inst -name block -location {60 40} -orientation R0 -status FIRM

# each top-level pin on the die's edge on the side where the block's pin meets its outline, at the same height
set instance [[ord::get_db_block] findInst block]
set outline [$instance getBBox]
foreach iterm [$instance getITerms] {
  set term [$iterm getMTerm]
  set box [$iterm getBBox]
  set layer [[[lindex [[lindex [$term getMPins] 0] getGeometry] 0] getTechLayer] getName]
  set x [expr {[$box xMin] == [$outline xMin] ? 0.5 : 199.5}]
  set y [expr {([$box yMin] + [$box yMax]) / 2000.0}]
  place_pin -pin_name [$term getName] -layer $layer -location [list $x $y] -pin_size {0.5 0.5}
}

set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc [file join $env(RUN_DIR) route_drc.rpt] -verbose 0
puts "violations [detailed_route_num_drvs]"
foreach net [[ord::get_db_block] getNets] {
  puts "net [$net getName] [expr {[$net getWire] eq "NULL" ? "unrouted" : "routed"}]"
}
puts "done"
