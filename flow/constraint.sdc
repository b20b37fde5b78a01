# lfp_ctrl timing constraints (ns, pF), for the OpenROAD flow (flow/config.mk).
# PHI1 clocks every flop (the EN synchroniser, the restore-window counter, the trim and DET
# samples): a 4 kHz chop clock.
create_clock -name PHI1 -period 250000 [get_ports PHI1]
set_clock_uncertainty 0.5 [get_clocks PHI1]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }
# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# Chopper drives and restore: every path from a phase to a drive within 20 ns, a fifth of the
# phases' 100 ns non-overlap gap, so that drives following one phase's fall and the other's rise
# cannot overlap (PHI1 also reaches the drives through the flops' outputs, which the 20 ns covers).
set drives [get_ports {ch1 ch1b ch2 ch2b rst}]
set_max_delay 20 -from [get_ports {PHI1 PHI2}] -to $drives
set_min_delay 0 -from [get_ports {PHI1 PHI2}] -to $drives
set_max_delay 20 -from [get_clocks PHI1] -to $drives
set_min_delay 0 -from [get_clocks PHI1] -to $drives
# EN, DET and TRIM are asynchronous to PHI1: EN through the two-flop synchroniser (its reset
# releases while each flop's input equals its reset value, but the first stage's), DET sampled
# into det_s, TRIM into trim_q (compared only once valid); their straight paths to en, enb, t and
# sgn carry static levels.
set_false_path -from [get_ports {EN DET TRIM[*]}]
# the drives' load: the channel's chopper gates and wires, about 100 fF a line
set_load 0.1 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_output_delay 0 -clock PHI1 [all_outputs]
