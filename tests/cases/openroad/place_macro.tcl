# Place one block as a macro in a small floorplan

# read the technology, the site and the block, as the environment names them
read_lef $::env(TECH_LEF)
if {$::env(SITE_LEF) ne ""} {
  read_lef $::env(SITE_LEF)
}
read_lef $::env(BLOCK_LEF)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# floorplan a square die with a margin around the core
set die $::env(DIE_UM)
set margin $::env(CORE_MARGIN_UM)
initialize_floorplan -site $::env(SITE) -die_area [list 0 0 $die $die] \
  -core_area [list $margin $margin [expr {$die - $margin}] [expr {$die - $margin}]]

# place the block's lower-left corner on the given point, with no snapping to tracks
place_macro -macro_name $::env(INSTANCE) -location [list $::env(X_UM) $::env(Y_UM)] -orientation R0 -exact

# report the instance, its pins and the core in database units
set block [ord::get_db_block]
set instance [$block findInst $::env(INSTANCE)]
if {$instance eq "NULL"} {
  error "no instance $::env(INSTANCE) in $::env(TOP)"
}
set box [$instance getBBox]
set core [$block getCoreArea]
set master [$instance getMaster]
puts "dbu_per_um [$block getDefUnits]"
puts "instance [$instance getName] master [$master getName] status [$instance getPlacementStatus] orient [$instance getOrient]"
puts "bbox [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
puts "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach iterm [$instance getITerms] {
  set pin [$iterm getBBox]
  puts "pin [[$iterm getMTerm] getName] [$pin xMin] [$pin yMin] [$pin xMax] [$pin yMax]"
}
