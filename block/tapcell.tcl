# TAP at both ends of every double row and at most a spacing apart between them; each double row
# has an NWell band of its own, so the kit's checkerboard of taps would leave rows untied
proc place_taps {master_name spacing} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  set width [ord::dbu_to_microns [$master getWidth]]
  set count 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    set x0 [ord::dbu_to_microns [$box xMin]]
    set x1 [ord::dbu_to_microns [$box xMax]]
    set y [$box yMin]
    set site [ord::dbu_to_microns [[$row getSite] getWidth]]
    set last [expr {$x1 - $width}]
    set gaps [expr {int(ceil(($last - $x0) / $spacing))}]
    for {set index 0} {$index <= $gaps} {incr index} {
      set x [expr {$x0 + $index * ($last - $x0) / max($gaps, 1)}]
      set x [expr {$x0 + floor(($x - $x0) / $site + 1e-6) * $site}]
      set inst [odb::dbInst_create $block $master "TAP_[incr count]"]
      $inst setOrient [$row getOrient]
      $inst setLocation [ord::microns_to_dbu $x] $y
      $inst setPlacementStatus FIRM
    }
  }
  puts "place_taps: $count TAP instances, at most $spacing um apart"
}
