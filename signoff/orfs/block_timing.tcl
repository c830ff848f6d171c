# openroad -exit -no_init block_timing.tcl (cwd: its own run folder; signoff/block.py timing)
# Multi-corner sign-off timing of the routed block with extracted parasitics.
# env: KONTAKT_ODB        routed 6_final.odb
#      KONTAKT_SDC        the block's constraints (signoff/orfs/constraint.sdc)
#      KONTAKT_CORNERS    corner names, space-separated
#      KONTAKT_LIBS_<c>   Liberty files of corner <c>, space-separated
#      KONTAKT_RCX_RULES  OpenRCX rules file, KONTAKT_RCX_INDEX its model index
#      KONTAKT_SPEF       SPEF written here (then read for every corner)
#      KONTAKT_DCALC      triples "master-pattern from-pin to-pin": the delay calculation of that arc of
#                         the first instance (by name) of a matching master is reported per corner (it
#                         names the PVT of the Liberty the scene used); the instances chosen are
#                         written to $KONTAKT_OUT/dcalc_insts.txt
#      KONTAKT_OUT        folder for the reports
set out $::env(KONTAKT_OUT)
set corners $::env(KONTAKT_CORNERS)

define_corners {*}$corners
foreach c $corners {
  foreach lib $::env(KONTAKT_LIBS_$c) {
    read_liberty -corner $c $lib
  }
}
read_db $::env(KONTAKT_ODB)
read_sdc $::env(KONTAKT_SDC)
# Routed: the clock tree is built, time it as it is.
set_propagated_clock [all_clocks]

# Real extraction of the routed wires (OpenRCX), as the flow's final report does it.
define_process_corner -ext_model_index $::env(KONTAKT_RCX_INDEX) X
extract_parasitics -ext_model_file $::env(KONTAKT_RCX_RULES)
write_spef $::env(KONTAKT_SPEF)
foreach c $corners {
  read_spef -corner $c $::env(KONTAKT_SPEF)
}

set dcalc_pairs {}
set fh [open $out/dcalc_insts.txt w]
foreach {pattern from to} $::env(KONTAKT_DCALC) {
  set chosen ""
  foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
                  [[ord::get_db_block] getInsts]] {
    if {[string match $pattern [[$inst getMaster] getName]]} { set chosen [$inst getName]; break }
  }
  if {$chosen eq ""} { error "no instance of a master matching $pattern in the routed block" }
  puts $fh "$pattern $chosen [[[[ord::get_db_block] findInst $chosen] getMaster] getName]"
  lappend dcalc_pairs $chosen/$from $chosen/$to
}
close $fh

write_sdc -digits 6 $out/routed.sdc
report_clock_properties > $out/clocks.rpt
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
foreach c $corners {
  # every endpoint, its worst path per group: WNS and TNS are taken from these
  report_checks -scenes $c -path_delay max -format end -group_path_count 100000 \
    -endpoint_path_count 1 -digits 6 > $out/$c.setup.end
  report_checks -scenes $c -path_delay min -format end -group_path_count 100000 \
    -endpoint_path_count 1 -digits 6 > $out/$c.hold.end
  report_checks -scenes $c -path_delay max -format full_clock_expanded -digits 6 \
    -fields {slew cap fanout} > $out/$c.setup.rpt
  report_checks -scenes $c -path_delay min -format full_clock_expanded -digits 6 \
    -fields {slew cap fanout} > $out/$c.hold.rpt
  report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -verbose -digits 6 \
    > $out/$c.limits.rpt
  report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -violators -digits 6 \
    > $out/$c.violators.rpt
  # the worst path from every input (clock excepted) and to every output: external delays
  report_checks -scenes $c -path_delay max -from [all_inputs -no_clocks] -format full_clock_expanded \
    -digits 6 > $out/$c.io_setup.rpt
  report_checks -scenes $c -path_delay max -to [all_outputs] -format full_clock_expanded \
    -digits 6 >> $out/$c.io_setup.rpt
  report_checks -scenes $c -path_delay min -from [all_inputs -no_clocks] -format full_clock_expanded \
    -digits 6 > $out/$c.io_hold.rpt
  report_checks -scenes $c -path_delay min -to [all_outputs] -format full_clock_expanded \
    -digits 6 >> $out/$c.io_hold.rpt
  file delete $out/$c.dcalc.rpt
  foreach {from to} $dcalc_pairs {
    report_dcalc -from $from -to $to -scene $c -max -digits 6 >> $out/$c.dcalc.rpt
  }
}
set fh [open $out/done w]
puts $fh ok
close $fh
