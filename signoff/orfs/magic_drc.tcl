# Magic full-style DRC of the routed block, on a flattened copy (a hierarchical check reports only
# top-level and interaction errors). Run with cwd = its own run folder.
# env: KONTAKT_GDS_IN (6_final.gds), KONTAKT_TOP, KONTAKT_DRC_OUT (result file)
gds read $::env(KONTAKT_GDS_IN)
set top $::env(KONTAKT_TOP)
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set errs [drc listall why]
set total [drc list count total]
set scale [expr {[cif scale out] * 1.0}]
set fh [open $::env(KONTAKT_DRC_OUT) w]
puts $fh "style drc(full)"
puts $fh "scale_um $scale"
set n 0
foreach {why boxes} $errs {
  foreach b $boxes {
    set um {}
    foreach v $b { lappend um [format %.3f [expr {$v * $scale}]] }
    puts $fh "error\t$why\t$um"
    incr n
  }
}
puts $fh "count $n"
close $fh
quit -noprompt
