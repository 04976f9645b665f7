# ==============================================================================================
# lim_chain_gds.tcl  GDS of the drawn chain for its picture
# ==============================================================================================
# Run in build/mag; writes ../png/lim_chain.gds.
load lim_chain
gds write ../png/lim_chain.gds
quit -noprompt
