# netgen -batch source netgen_lvs.tcl
# env: KONTAKT_LAYOUT_SPICE, KONTAKT_CELL_SPICE (space-separated list: kit + our cells),
#      KONTAKT_PWR_V, KONTAKT_TOP, KONTAKT_NETGEN_SETUP, KONTAKT_LVS_OUT
set top $::env(KONTAKT_TOP)
set lay [readnet spice $::env(KONTAKT_LAYOUT_SPICE)]
set cells $::env(KONTAKT_CELL_SPICE)
set sch [readnet spice [lindex $cells 0]]
foreach f [lrange $cells 1 end] {
  readnet spice $f $sch
}
readnet verilog $::env(KONTAKT_PWR_V) $sch
lvs "$lay $top" "$sch $top" $::env(KONTAKT_NETGEN_SETUP) $::env(KONTAKT_LVS_OUT)
