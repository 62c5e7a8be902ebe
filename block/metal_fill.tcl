# Metal fill of the margins and the top metals
# ORFS's density_fill fills the core alone, so each margin strip around it is filled here as an
# area of its own, 0.42 um (the kit's fill space) from the core and from the die's edge.
# TopMetal1 and TopMetal2 carry nothing else and are filled across the die, 3 um from its edge.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
foreach {name rect} [list die $die core $core] {
  foreach side {xMin yMin xMax yMax} {
    set ${name}_$side [expr {[$rect $side] / double($dbu)}]
  }
}
set space 0.42
set top_space 3.0

# fill the margins
set margins [list \
  [list [expr {$die_xMin + $space}] [expr {$die_yMin + $space}] \
        [expr {$core_xMin - $space}] [expr {$die_yMax - $space}]] \
  [list [expr {$core_xMax + $space}] [expr {$die_yMin + $space}] \
        [expr {$die_xMax - $space}] [expr {$die_yMax - $space}]] \
  [list $core_xMin [expr {$die_yMin + $space}] $core_xMax [expr {$core_yMin - $space}]] \
  [list $core_xMin [expr {$core_yMax + $space}] $core_xMax [expr {$die_yMax - $space}]]]
foreach area $margins {
  lassign $area x0 y0 x1 y1
  if {$x1 - $x0 >= 1.0 && $y1 - $y0 >= 1.0} {
    density_fill -rules $::env(FILL_CONFIG) -area $area
  }
}

# fill the top metals
density_fill -rules [file join [file dirname [info script]] metal_fill_top.json] \
  -area [list [expr {$die_xMin + $top_space}] [expr {$die_yMin + $top_space}] \
    [expr {$die_xMax - $top_space}] [expr {$die_yMax - $top_space}]]
