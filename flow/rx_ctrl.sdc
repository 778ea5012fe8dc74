current_design rx_ctrl

set clkref_period 36.87
set ring_period 35.59

create_clock -name clkref -period $clkref_period [get_ports clkref]
create_clock -name ring -period $ring_period [get_ports ring]
create_clock -name overlap -period $ring_period [get_ports overlap]

# the counts cross through Gray codes and two-flop synchronisers
set_clock_groups -asynchronous -group clkref -group ring -group overlap

# asynchronous rstn and en
# en passes a synchroniser. rstn reaches the flip-flops unsynchronised, because the first preset
# release must come on the second CLKREF edge after it rises, so its removal is not timed here.
set_false_path -from [get_ports {rstn en}]

set_input_transition 0.2 [all_inputs]
set_output_delay [expr 0.2 * $clkref_period] -clock clkref [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
