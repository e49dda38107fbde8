# ---------------------------------------------------------------------------
# ishrms_trim.sdc : trim register timing at the tester's strobe
# ---------------------------------------------------------------------------

current_design ishrms_trim

# ---------------------------------------------------------------- strobe
# The load strobe comes from the production tester, whose digital pins run
# at 10 MHz, so the strobe is timed as a 100 ns clock on port load.
create_clock -name strobe -period 100.0 [get_ports load]
set_clock_uncertainty -setup 0.20 [get_clocks strobe]
set_clock_uncertainty -hold  0.05 [get_clocks strobe]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# ---------------------------------------------------------------- tester timing
# The tester sets data and releases reset_n at least 40 ns ahead of the
# rising strobe and holds both for 10 ns after it, so reset_n is timed
# for recovery and removal like data.
set inputs [get_ports {data[*] reset_n}]
set_input_delay -max 60.0 -clock strobe $inputs
set_input_delay -min 10.0 -clock strobe $inputs

# The tester reads the detector no sooner than one strobe after a load, so
# code must settle within the period.
set_output_delay -max 0.0 -clock strobe [all_outputs]
set_output_delay -min 0.0 -clock strobe [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
