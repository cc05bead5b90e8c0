# Controller constraints, in the ASAP7 Liberty units (ps, fF)
source /opt/signoff/sdc.tcl

# Clocks
# FB4 is timed at 2 GHz rather than its 1.1 GHz at lock, because calibration can drive the ring far
# above its lock frequency (design review R7).
create_clock -name ref -period 3636 [get_ports ref_clk]
create_clock -name fb4 -period 500 [get_ports fb4]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
# The flow repairs against the same 5% derate that the sign-off timing applies.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {band[*] trim[*] cp_en force_en vsel[*] pon}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $apb_inputs [get_ports rst_n]]
set_load 4 [concat $apb_outputs [get_ports {lock irq}]]

# The analog controls carry the loads of the datasheet's pin table (Pin loads and drive): the gate fins
# that each one reaches inside the macro, and its route there. A generated file beside this one holds them.
# The flow reads a copy of this file from its results folder, so the path comes from PUDIX_SDC, which the
# flow's configuration and the flow bench both set.
source [file join [file dirname $::env(PUDIX_SDC)] pin_loads.sdc]

# APB, clocked by REF
# The bus master sits in the REF domain on the same tree, so each side gets 40% of the period.
set ref_port [at_mean_arrival ref]
set_input_delay {*}$ref_port -max 1454 $apb_inputs
set_input_delay {*}$ref_port -min 0 $apb_inputs
set_output_delay {*}$ref_port -max 1454 $apb_outputs
set_output_delay {*}$ref_port -min 0 $apb_outputs

# Analog controls
# The ring's band bank, the pump trim and enable, the filter force, the level select and power-on
# take these as levels, with no clock of their own. We keep half a REF period for the wire to the
# analog blocks, so every bit settles together well before the next sequencer step.
set_output_delay {*}$ref_port -max 1818 $analog_outputs
set_output_delay {*}$ref_port -min 0 $analog_outputs

# Interrupt
# irq is a level that holds until software clears its cause, so like the analog controls it needs no
# tight budget. We keep the same half REF period for the wire to the interrupt controller.
set_output_delay {*}$ref_port -max 1818 [get_ports irq]
set_output_delay {*}$ref_port -min 0 [get_ports irq]

# Lock output
# lock leaves an FB4 flop and its receiver synchronises it, so we budget half an FB4 period outside.
set fb4_port [at_mean_arrival fb4]
set_output_delay {*}$fb4_port -max 250 [get_ports lock]
set_output_delay {*}$fb4_port -min 0 [get_ports lock]

# Asynchronous reset
# rst_n only reaches the two reset synchronisers, which release it on their own clock, so it has no
# clock. A bound of one FB4 period keeps the assertion prompt, and the release has no hold check.
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Clock-domain crossings
# REF and FB4 are asynchronous. Every crossing ends on a two-flop synchroniser, except lock_ref, which
# clears the FB4 lock flops directly. Bounds stand in for clock groups, which would drop them.
# The Gray-coded count is sampled correctly only if its bits arrive within one FB4 period of each
# other. The bound is set on the first synchroniser stage, because synthesis shares the top Gray bit
# with the binary counter's flop.
set_max_delay 500 -ignore_clock_latency -from [get_clocks fb4] \
  -to [get_pins {fb4_sample.gray_stage.meta*/D}]

# The REF/2 toggle, its echo, the stall flag and the lock_ref clear only need a prompt arrival.
set_max_delay 500 -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks ref]
set_max_delay 500 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb4]
