# PRE_FLOORPLAN_TCL of kontakt_gcd: keep the spare cells (instances u_spares.*, signoff/block.py's
# kontakt_spares module) through the floorplan's dead-logic elimination. A dont_touch instance keeps
# the supply connections it has when it is marked, so the platform's global connections are made first
# (the nets and patterns of $PLATFORM_DIR/pdn.tcl).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set kontakt_spares 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "u_spares.*" [$inst getName]]} {
    set_dont_touch [$inst getName]
    incr kontakt_spares
  }
}
puts "kontakt: $kontakt_spares spare instance(s) dont_touch"
if {$kontakt_spares == 0} {
  error "kontakt: no spare instance u_spares.* in the netlist"
}
