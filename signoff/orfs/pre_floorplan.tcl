# Keep every kontakt_sc__inv_2 of the netlist: dont_touch instances are skipped by the power
# connection pass, so connect their supply pins first (same nets as the platform's pdn.tcl).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set kontakt_invs {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "kontakt_sc__inv_2" } {
    lappend kontakt_invs [$inst getName]
  }
}
puts "kontakt_ring: [llength $kontakt_invs] kontakt_sc__inv_2 instances marked dont_touch"
if { [llength $kontakt_invs] < 20 } {
  error "kontakt_ring: expected at least 20 kontakt_sc__inv_2 instances, found [llength $kontakt_invs]"
}
set_dont_touch [get_cells $kontakt_invs]
