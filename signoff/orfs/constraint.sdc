# kontakt_gcd constraints. Written by hand from signoff/orfs/block_spec.toml (the one statement of
# these values); tests/test_91_block_spec.py checks that OpenSTA reads the same values from this file,
# from the flow's final SDC and in the routed block's timing. Units: ns, pF.
# Shaped as the reference $FLOW_HOME/designs/sky130hd/gcd/constraint.sdc (I/O delays on every input
# but the clock and on every output), with the spec's period and margins.
current_design kontakt_gcd

set clk_period 7.000

create_clock -name core_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.100 [get_clocks core_clock]

set_input_delay  1.400 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.400 -clock core_clock [all_outputs]

set_timing_derate -early 0.950
set_timing_derate -late  1.050

set_max_transition  1.500 [current_design]
set_max_capacitance 0.200 [current_design]
set_max_fanout      10    [current_design]
