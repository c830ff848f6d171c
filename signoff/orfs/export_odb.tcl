# openroad -exit -no_init export_odb.tcl
# env: KONTAKT_ODB (6_final.odb), KONTAKT_PWR_V (Verilog out), KONTAKT_MASTERS (instance count per master)
read_db $::env(KONTAKT_ODB)
# The flow's 6_final.v has no supply pins: LVS needs them.
write_verilog -include_pwr_gnd $::env(KONTAKT_PWR_V)
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set fh [open $::env(KONTAKT_MASTERS) w]
foreach m [lsort [dict keys $counts]] {
  puts $fh "$m [dict get $counts $m]"
}
close $fh
