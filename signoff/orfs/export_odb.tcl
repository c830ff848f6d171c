# openroad -exit -no_init export_odb.tcl
# env: KONTAKT_ODB (6_final.odb), KONTAKT_PWR_V (Verilog out), KONTAKT_MASTERS (one line per master:
#      name, LEF class as OpenDB reports it, instance count, count of instances placed by tapcell,
#      which names them TAP_*)
read_db $::env(KONTAKT_ODB)
# The flow's 6_final.v has no supply pins: LVS needs them.
write_verilog -include_pwr_gnd $::env(KONTAKT_PWR_V)
set counts [dict create]
set types [dict create]
set taps [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  dict set types [$master getName] [$master getType]
  if {![dict exists $taps [$master getName]]} { dict set taps [$master getName] 0 }
  if {[string match "TAP_*" [$inst getName]]} { dict incr taps [$master getName] }
}
set fh [open $::env(KONTAKT_MASTERS) w]
foreach m [lsort [dict keys $counts]] {
  puts $fh "$m [dict get $types $m] [dict get $counts $m] [dict get $taps $m]"
}
close $fh

# Routing: every signal/clock net with two or more connections must carry a routed wire.
# env: KONTAKT_ROUTING (lines "net <name> <routed 0|1>")
set fh [open $::env(KONTAKT_ROUTING) w]
foreach net [[ord::get_db_block] getNets] {
  if {[lsearch -exact {POWER GROUND} [$net getSigType]] >= 0} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  puts $fh "net [$net getName] [expr {[$net getWire] ne "NULL" && [$net getWire] ne ""}]"
}
close $fh
