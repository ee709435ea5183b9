# bobtherm_ctrl: timing constraints for the flow and for the per-corner check (flow/sta.tcl).
# Ports and clocks only, no instance names (the trim arithmetic may rename the inside).
# Units: ns, pF (the kit's Liberty).
#
# Port budgets count from the registers' mean clock arrival once the tree is built
# (/opt/signoff/sdc.tcl; before the tree they count from the clock port).

source /opt/signoff/sdc.tcl

current_design bobtherm_ctrl

# ---- Clocks
# clk_ref: the 50 MHz reference (architecture, section 2).
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# fslow: RO2's frequency, level-shifted, at most 125 MHz (8 ns) at ff, 85 C, 1.32 V; constrained
# at 6 ns (architecture, section 4). It has no phase relation to clk_ref.
create_clock -name fslow -period 6.0 [get_ports fslow]
# Reference jitter and RO2's period jitter: setup and hold margins.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- Derate: 5 % on cells and nets, early and late, at each library corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ---- Drivers and loads
# Inputs come from kit buffers (the analog's fslow through ts_lshift and a kit cell; the SoC's
# en, clk_ref and trim words); outputs drive a kit cell input and a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Port budgets (20 % of clk_ref's period outside the block)
set outside [at_mean_arrival clk_ref]
# Static trim words: timed as if they changed on clk_ref, 4 ns late at most.
set_input_delay {*}$outside -max 4.0 [get_ports {trim_n25[*] trim_gain[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {trim_n25[*] trim_gain[*]}]
# en is asynchronous (it clears the reset synchroniser and gates en_a and done); its clock is
# only a reference for the bound below.
set_input_delay {*}$outside 0.0 [get_ports en]
# Results and the analog enable are taken 4 ns before the next clk_ref edge at most.
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ---- Exceptions
# en has no phase relation to clk_ref (the reset synchroniser and the AND gates on en_a and
# done take it): bound it to 10 ns from the port, with no hold or removal check. Into en_a and
# done the outputs' 4 ns outside count in it, so 6 ns inside.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]
# The crossings (the gate's and the stop flag's two-flop synchronisers, en_a's clear of the
# fslow domain, the count bus sampled two clk_ref cycles after the stop flag) keep a bound of one
# fslow period on wire and gate delay, with no hold or removal check between the clocks.
set_max_delay -ignore_clock_latency 6.0 -from [get_clocks clk_ref] -to [get_clocks fslow]
set_max_delay -ignore_clock_latency 6.0 -from [get_clocks fslow] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fslow]
set_false_path -hold -from [get_clocks fslow] -to [get_clocks clk_ref]
