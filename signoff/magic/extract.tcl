# Extraction of KL_TOP with ports in the schematic's order (KL_SPICE).
# KL_MODE: lvs -> TOP.spice (devices only); rc -> TOP.pex.spice (R and C); c -> TOP.pex.spice (C only).
source [file join [file dirname [info script]] common.tcl]

set top [kl_load_top]
set mode [kl_param KL_MODE]
extract do local
if {$mode eq "rc"} { extract do resistance }
extract all
ext2spice lvs
if {$mode eq "lvs"} {
    ext2spice -o $top.spice
} else {
    if {$mode eq "rc"} {
        extresist tolerance 10
        extresist all
        ext2spice extresist on
    }
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $top.pex.spice
}
quit -noprompt
