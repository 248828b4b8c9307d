# every point of a row within half a pitch of a TAP centre
set pitch $::env(CRIVET_TAP_PITCH)
set block [ord::get_db_block]
set centres [dict create]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] eq "TAP" } {
    set box [$inst getBBox]
    dict lappend centres [$box yMin] [expr {([$box xMin] + [$box xMax]) / 2}]
  }
}
set half [expr {[ord::microns_to_dbu $pitch] / 2}]
foreach row [$block getRows] {
  set box [$row getBBox]
  set found {}
  if { [dict exists $centres [$box yMin]] } {
    set found [lsort -integer [dict get $centres [$box yMin]]]
  }
  set points [concat [expr {[$box xMin] - $half}] $found [expr {[$box xMax] + $half}]]
  foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
    if { $right - $left > 2 * $half } {
      error "[$row getName] has [ord::dbu_to_microns [expr {$right - $left}]] um\
        between TAP centres, past the $pitch um pitch"
    }
  }
}
