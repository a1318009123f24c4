# PRE_DETAIL_ROUTE_TCL of the sampler blocks: detailed route runs with -no_pin_access and takes the access
# points that global route kept, but an instance added since then (an antenna diode, say) has none, and the
# router would stop on its unconnected guides (DRT-0218). So each call drops the option while any signal pin
# lacks an access point.
proc ncl_pins_without_access {} {
  set missing 0
  foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net ne "NULL" && [$net getSigType] eq "SIGNAL" && [llength [$iterm getPrefAccessPoints]] == 0 } {
        incr missing
      }
    }
  }
  return $missing
}

rename detailed_route ncl_detailed_route_with_access
proc detailed_route { args } {
  set missing [ncl_pins_without_access]
  set at [lsearch -exact $args -no_pin_access]
  if { $at >= 0 && $missing > 0 } {
    puts "detailed_route: $missing signal pins have no access point from global route, so pin access runs again"
    set args [lreplace $args $at $at]
  }
  ncl_detailed_route_with_access {*}$args
}
