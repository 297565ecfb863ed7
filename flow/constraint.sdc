# laoris_cal: timing constraints for the stock OpenROAD flow (flow/config.mk) and its check
# (flow/report.tcl). Times in ns, loads in pF (the IHP Liberty's units).

current_design laoris_cal

# The chip's 128 kHz clock (architecture, "Block diagram"): 7812.5 ns.
set clk_period 7812.5
create_clock -name clk -period $clk_period [get_ports clk]
# Setup 0.2 ns of jitter and margin, hold 0.05 ns: both are nothing against the period, and the hold
# figure is the one that can bind.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 %, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input, clock too, comes from a kit cell of drive 4 (the chip's logic or its reset generator);
# IHP Liberty allows a fanout of 8 at most.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]
# Outputs drive switch gates in dac6, the replica and the comparator, and the harness buffers, over
# wires of up to about 100 um (0.17 fF/um): 20 fF.
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers: plain '-clock clk' before the
# tree, a reference pin once it is built (::clock_tree_built, set in flow/post_cts.tcl and
# flow/report.tcl). Ports are taken by direction, not by name, so ports added to the RTL are
# constrained without an edit here.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
# Inputs: rst_n is released on the falling clock edge by the chip's reset generator, half a period
# before the next rising edge; cmp comes from the continuous-time comparator and is taken only by a
# synchroniser's first flop; the rest come from registers clocked by clk. Half a period covers
# all of them; -min 0 keeps a hold check on each port.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
# Outputs drive analog switches, which take no clock: a quarter period for their wires and the next
# stage's own buffers. With an input's half, a path straight from an input to an output (a code
# override, say) keeps a quarter period of its own. -min 0 keeps a hold check on each port.
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
