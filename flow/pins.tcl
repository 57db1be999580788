# ----------------------------------------------------------------------------
# pins.tcl   pin sides of the access sequencer
# ----------------------------------------------------------------------------

# Switch lines face the row
set_io_pin_constraint -pin_names {fb sin sout sel*} -region top:*

# Chip-level side
set_io_pin_constraint -pin_names {clk rst_n speed write read busy valid} -region bottom:*
