current_design pll_ctrl

# CLOCK
# REF_D is the 100 MHz reference after ref_buffer, which also clocks the pfd and window_comp.
create_clock -name ref_d -period 10.0 [get_ports ref_d]
set_clock_uncertainty -setup 0.1 [get_clocks ref_d]
set_clock_uncertainty -hold 0.05 [get_clocks ref_d]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ref_buffer's REF_D inverter (4 um over 2 um) is about as strong as the kit's 4x buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ref_d]

# 5 % on cells and nets, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every delay below counts from the REF_D edge at the ref_d port, because the analog blocks and
# the bus see that same net without pll_ctrl's clock tree.

# REGISTER BUS
# The integrator's registers on REF_D sit beside the IP, so 3 ns covers their clock to output and
# the wire for addr, wdata and we, and 3 ns their setup for rdata. The read mux from addr keeps 4 ns.
# Zero at -min leaves every hold margin to this side.
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $bus_inputs
set_input_delay -clock ref_d -max 3.0 $bus_inputs
set_input_delay -clock ref_d -min 0.0 $bus_inputs

# rdata runs to the integrator's logic: a few gate inputs and a short wire.
set_output_delay -clock ref_d -max 3.0 [get_ports {rdata[*]}]
set_output_delay -clock ref_d -min 0.0 [get_ports {rdata[*]}]
set_load 0.02 [get_ports {rdata[*]}]

# WINDOW COMPARATOR
# WIDE and LEAD pass window_comp's output latch only while REF is low, so they never change in the
# high half (2 ns at -min leaves room for the duty cycle). The lead_setup and wide_setup rows hold
# every change at least 4 ns before the next edge.
set window_inputs [get_ports {wide lead}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $window_inputs
set_input_delay -clock ref_d -max 6.0 $window_inputs
set_input_delay -clock ref_d -min 2.0 $window_inputs

# ASYNCHRONOUS INPUTS
# VT_HIGH and VT_LOW come from free-running comparators into a two-stage synchroniser, and rst_n
# only clears the reset synchroniser. A 2 ns bound keeps the wire to each first stage short, so
# that stage has most of the period to resolve. They have no hold check, as they keep no phase to REF_D.
set async_inputs [get_ports {vt_high vt_low rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $async_inputs
set_input_delay -clock ref_d 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ANALOG CONTROLS
# The level_up cells take 0.13 ns at slow, and the pumps, pulser and pfd act on these levels at the
# next REF edge, so 2 ns covers both with margin. Zero at -min: no output may change before the edge.
set level_outputs [get_ports {band[*] pw[*] fll_en ss_en vt_hold pd}]
set_output_delay -clock ref_d -max 2.0 $level_outputs
set_output_delay -clock ref_d -min 0.0 $level_outputs

# Each level_up input is a 10 um over 13 um lv inverter of about 25 fF, and the wire to pll_top
# adds the rest.
set_load 0.04 $level_outputs

# WIN goes to window_comp, P, S and SYNC to swallow_counter, SYNC and DZ_EN to the pfd, all in VDDD
# and all sampled at the next REF edge like the levels above.
set logic_outputs [get_ports {win[*] p[*] s sync dz_en}]
set_output_delay -clock ref_d -max 2.0 $logic_outputs
set_output_delay -clock ref_d -min 0.0 $logic_outputs

# A few small gates of the kit's cells on each of these nets, with the wire.
set_load 0.02 $logic_outputs
