# Places one instance of a block from its LEF in a small floorplan and prints what OpenROAD read back.
# openroad -no_init -no_splash -exit place_block.tcl, with TECH_LEF, SITE_LEF, BLOCK_LEF, CELL and RUN_DIR set.

read_lef $env(TECH_LEF)
read_lef $env(SITE_LEF)
read_lef $env(BLOCK_LEF)

# a top level that holds the block alone
set netlist [file join $env(RUN_DIR) top.v]
set out [open $netlist w]
puts $out "module top ();\n  $env(CELL) block ();\nendmodule"
close $out
read_verilog $netlist
link_design top

initialize_floorplan -die_area {0 0 300 200} -core_area {20 20 280 180} -site CoreSite
place_inst -name block -location {40 50} -orientation R0 -status FIRM

set master [[ord::get_db] findMaster $env(CELL)]
puts "master [$master getName] [$master getType] [$master getWidth] [$master getHeight]"
foreach term [$master getMTerms] {
  foreach pin [$term getMPins] {
    foreach shape [$pin getGeometry] {
      puts "pin [$term getName] [$term getIoType] [$term getSigType] [[$shape getTechLayer] getName]\
        [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]"
    }
  }
}
foreach shape [$master getObstructions] {
  puts "obs [[$shape getTechLayer] getName] [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]"
}

# the placed instance and its pins in the die's coordinates
set instance [[ord::get_db_block] findInst block]
set box [$instance getBBox]
puts "placed [$instance getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
foreach iterm [$instance getITerms] {
  set box [$iterm getBBox]
  puts "placed_pin [[$iterm getMTerm] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
puts "done"
