# Shared by the kontaktlint Magic scripts. Parameters come from environment variables that
# signoff/magic.py sets: KL_GDS (input GDS), KL_TOP (top cell), KL_SPICE (schematic, optional).

proc kl_param {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "kontaktlint: environment variable $name is not set"
    }
    return $::env($name)
}

# Read the GDS, open the top cell and, when a schematic is given, take its port order.
proc kl_load_top {} {
    set top [kl_param KL_TOP]
    gds read [kl_param KL_GDS]
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "kontaktlint: top cell $top is not in [kl_param KL_GDS]"
    }
    load $top
    if {[info exists ::env(KL_SPICE)] && $::env(KL_SPICE) ne ""} {
        readspice $::env(KL_SPICE)
    }
    select top cell
    return $top
}

# Write text to a file in the run folder (the Python driver reads it back).
proc kl_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
