# openroad -exit -no_init block/flow.tcl, from the project's root

set design hitox33_demo
set out build/block
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set tap_spacing 38.0
set density_margin 0.25
file mkdir $out

# views
read_lef $kit_lef/sg13g2_tech.lef
# the kit's cell LEF only for its CoreSite, to which the double-height rows are aligned
read_lef $kit_lef/sg13g2_stdcell.lef
read_lef lef/hitox33_site.lef
foreach path [lsort [glob lef/*.lef]] {
  if {$path ne "lef/hitox33_site.lef"} {
    read_lef $path
  }
}
read_liberty lib/hitox33_tt_3p30V_25C.lib
read_verilog block/$design.v
link_design $design

# floorplan: three double rows
initialize_floorplan -die_area {0 0 48.0 34.02} -core_area {4.8 3.78 43.2 30.24} \
  -site CoreSite -additional_sites hitox33_site
source block/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2

# power
source block/pdn.tcl

# only the double-height rows stay, so that filler placement does not try the kit's rows
set block [ord::get_db_block]
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSite"} {
    odb::dbRow_destroy $row
  }
}
source block/tapcell.tcl
place_taps TAP $tap_spacing

# placement
# gpl raises a target density below the utilisation (GPL-0302), so the target follows it.
# A margin over the utilisation, not a fixed target, holds as the block grows.
set core [$block getCoreArea]
set free [expr {double([$core dx]) * [$core dy]}]
set movable 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {double([$master getWidth]) * [$master getHeight]}]
  if {[$inst isFixed]} {
    set free [expr {$free - $area}]
  } else {
    set movable [expr {$movable + $area}]
  }
}
set utilisation [expr {$movable / $free}]
set density [expr {min(1.0, $utilisation + $density_margin)}]
puts [format "placement: utilisation %.3f, target density %.3f" $utilisation $density]
global_placement -density $density -skip_io
detailed_placement
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -droute_end_iter 20 -output_drc $out/5_route_drc.rpt -verbose 1
if {[detailed_route_num_drvs] > 0} {
  error "detailed routing left [detailed_route_num_drvs] violations, listed in $out/5_route_drc.rpt"
}
filler_placement FILL1
check_placement -verbose

# results
report_wire_length -net * -summary
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
