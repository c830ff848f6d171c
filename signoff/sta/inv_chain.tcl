# OpenSTA: time a small netlist of kontakt_sc cells against one of our Liberty files.
# Parameters from the environment (set by tests/test_80_sta.py):
#   KL_LIB      Liberty file          KL_NETLIST  structural Verilog     KL_TOP  top module
#   KL_SLEW     input transition, ns  KL_LOAD     output load, pF
# Prints the worst rising and falling path from the input with slews and capacitances.
read_liberty $::env(KL_LIB)
read_verilog $::env(KL_NETLIST)
link_design $::env(KL_TOP)
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(KL_SLEW) [all_inputs]
set_load $::env(KL_LOAD) [all_outputs]
foreach edge {rise fall} {
    puts "PATH $edge"
    report_checks -${edge}_from [all_inputs] -path_delay max -format full -digits 6 -fields {slew cap}
}
puts "DONE"
