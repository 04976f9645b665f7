# ==============================================================================================
# layout_gds.tcl  GDS of a drawn block for its picture
# ==============================================================================================
# Run in the block's build folder with CELL and GDS in the environment; writes $GDS.
load $::env(CELL)
gds write $::env(GDS)
quit -noprompt
