# pin access of one cell alone, from the project root:
#   ODB=build/blocks/sampler_core/4_cts.odb KEEP=ncl_th22r_1 [KIT=sg13g2_a21oi_1] openroad -exit flow/pin_access.tcl
# Every instance of another ncl cell is removed; with KIT, each instance of KEEP is replaced by that kit cell at
# the same origin and orientation, its signal pins on nets of their own. pin_access then runs on one thread.
read_db $::env(ODB)
set block [ord::get_db_block]
set kit ""
if { [info exists ::env(KIT)] && $::env(KIT) ne "" } {
  set kit [[ord::get_db] findMaster $::env(KIT)]
  if { $kit eq "NULL" } {
    utl::error FLW 811 "pin_access: no master $::env(KIT)"
  }
}
foreach net [$block getNets] {
  $net setDoNotTouch 0
}
set kept 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![string match ncl_* $master] } {
    continue
  }
  if { $master eq $::env(KEEP) } {
    incr kept
    if { $kit eq "" } {
      continue
    }
    set twin [odb::dbInst_create $block $kit "kit_$kept"]
    $twin setOrient [$inst getOrient]
    $twin setLocation {*}[$inst getLocation]
    $twin setPlacementStatus FIRM
    foreach mterm [$kit getMTerms] {
      if { [$mterm getSigType] eq "SIGNAL" } {
        [$twin findITerm [$mterm getName]] connect [odb::dbNet_create $block "kit_${kept}_[$mterm getName]"]
      }
    }
  }
  odb::dbInst_destroy $inst
}
if { $kept == 0 } {
  utl::error FLW 812 "pin_access: no instance of $::env(KEEP) in $::env(ODB)"
}
puts "pin_access: $kept instances of $::env(KEEP)[expr {$kit eq {} ? {} : " as $::env(KIT)"}]"
set_thread_count 1
set_routing_layers -signal Metal2-Metal5
pin_access
