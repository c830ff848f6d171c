# Magic full-style DRC of KL_TOP, flattened so errors inside sub-cells are reported too.
# Writes drc.out: "count N", "scale UM_PER_UNIT", then one "x1 y1 x2 y2<TAB>message" line per box.
source [file join [file dirname [info script]] common.tcl]

set top [kl_load_top]
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc check
drc catchup

set out "count [drc list count total]\nscale [cif scale out]\n"
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        append out "[join $box { }]\t$why\n"
    }
}
kl_write drc.out $out
quit -noprompt
