# LEF abstract of KL_TOP as a core cell of the unithd site.
# KL_PINS is a Tcl list of {name class use shape} (shape "-" for none), e.g. {A input signal -}.
source [file join [file dirname [info script]] common.tcl]

set top [kl_load_top]
foreach pin [kl_param KL_PINS] {
    lassign $pin name class use shape
    port $name class $class
    port $name use $use
    if {$shape ne "-"} { port $name shape $shape }
    # Magic only prints a message for an unknown pin or value: read the settings back.
    set want [list [string map {inout bidirectional} $class] $use]
    if {[catch {list [port $name class] [port $name use]} got] || $got ne $want} {
        error "kontaktlint: pin $name did not take class $class use $use (got: $got)"
    }
}
property LEFclass [kl_param KL_CLASS]
property LEFsite unithd
property LEFsymmetry "X Y R90"
lef write $top.lef -toplayer
quit -noprompt
