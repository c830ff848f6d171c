# openroad -exit -no_init export_odb.tcl
# env: KONTAKT_ODB (6_final.odb), KONTAKT_PWR_V (Verilog out), KONTAKT_MASTERS (one line per master:
#      name, LEF class as OpenDB reports it, instance count)
read_db $::env(KONTAKT_ODB)
# The flow's 6_final.v has no supply pins: LVS needs them.
write_verilog -include_pwr_gnd $::env(KONTAKT_PWR_V)
set counts [dict create]
set types [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  dict set types [$master getName] [$master getType]
}
set fh [open $::env(KONTAKT_MASTERS) w]
foreach m [lsort [dict keys $counts]] {
  puts $fh "$m [dict get $types $m] [dict get $counts $m]"
}
close $fh
