# ----------------------------------------------------------------------------
# spuram_sequencer.sdc   timing constraints of the access sequencer
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 12.5

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Chip-level side
# ----------------------------------------------------------------------------
set controls [get_ports {rst_n speed write read}]
set status   [get_ports {busy valid}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $controls

set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $controls
set_input_delay -clock clk -min 0.2 $controls

set_load 0.010 $status
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $status
set_output_delay -clock clk -min 0.0 $status

# ----------------------------------------------------------------------------
# Row side
# ----------------------------------------------------------------------------
# Loads are each pin's gate charge in the row's first driver stage over a
# 0 to 1.2 V edge at tt, plus 5 fF for the wire to the row.
set switches [get_ports {fb sin sout sel[*]}]

set_load 0.015 [get_ports fb]
set_load 0.037 [get_ports sin]
set_load 0.010 [get_ports sout]
set_load 0.010 [get_ports {sel[*]}]

# Every switch edge must reach the row within 1.05 ns of the clock edge,
# uncertainty included. The bound sits just above the lines' own delay at
# the slow corner, so the flow sizes the late lines up to it and the lines
# leave together (skew between fb, sin, sout and sel).
set_output_delay -clock clk -max [expr {$clk_period - 1.05}] $switches
set_output_delay -clock clk -min 0.0 $switches
