# PIN ACCESS
# Move a Juxel cell by one site while the detailed router finds no access point on one of its pins,
# then fix it there. Workaround: some pins of jx_dicelat_1 reach Metal2 only through a window
# narrower than the Metal2 track pitch (0.42 um), so access depends on where the cell sits; seven
# site steps of 0.48 um try every offset against the tracks.
set block [ord::get_db_block]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set core_right [[$block getCoreArea] xMax]
set micron [$block getDbUnitsPerMicron]
array set moves {}
array set steps {}
while 1 {
  utl::teeStringBegin
  set failed [catch { pin_access } message]
  set log [utl::teeStringEnd]
  if { !$failed } { break }
  if { ![regexp {No access point for ([^/ ]+)/(\S+) \((jx_\w+)\)} $log -> name pin master] } {
    error "pin_access.tcl: pin_access failed on no Juxel pin ($message)"
  }
  set inst [$block findInst $name]
  lassign [$inst getLocation] x y
  if { ![info exists moves($name)] } {
    set moves($name) 0
    set steps($name) $site_width
    if { $x + [[$inst getMaster] getWidth] + 6 * $site_width > $core_right } {
      set steps($name) [expr { -$site_width }]
    }
  }
  if { [incr moves($name)] > 6 } {
    error "pin_access.tcl: no access point for $name/$pin ($master) at any of seven offsets"
  }
  set step $steps($name)
  $inst setPlacementStatus PLACED
  $inst setLocation [expr { $x + $step }] $y
  $inst setPlacementStatus FIRM
  detailed_placement
  puts "pin_access.tcl: no access point for $name/$pin ($master), moved it to x [expr { double($x + $step) / $micron }] um"
}
