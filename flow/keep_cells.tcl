#=============================================================================
# keep_cells.tcl   protect the kit cells that the RTL instantiates
#=============================================================================

# The latch and the delay cells are sized in the RTL. Without this, buffer
# removal drops the delay cells and repair can resize the latch.
set_dont_touch [get_cells {pg_latch delay_first delay_second}]
