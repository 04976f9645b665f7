* ==============================================================================================
* wireload_core.spice  estimated wires between the drawn blocks
* ==============================================================================================
* Each block's own wires come with its extraction (or, for the chain's schematic, wireload.spice);
* these are the runs between blocks until the core is assembled, taken at 0.1 fF a micron of
* Metal2. The chain is 238 um long, lim_bias lies under stage 1, the DAC beside stage 1, the
* slicer and comparator past stage 6.

* ---- signal ----------------------------------------------------------------------------------
cw_ip    ip    vss 3f
cw_in    in    vss 3f
cw_op1   op1   vss 6f
cw_on1   on1   vss 6f
cw_op    op    vss 5f
cw_on    on    vss 5f

* ---- bias lines ------------------------------------------------------------------------------
* One line a stage, 40 um further for each stage down the chain.
cw_ibp1  ibp1  vss 4f
cw_ibp2  ibp2  vss 8f
cw_ibp3  ibp3  vss 12f
cw_ibp4  ibp4  vss 16f
cw_ibp5  ibp5  vss 20f
cw_ibp6  ibp6  vss 24f
cw_ibdac ibdac vss 10f
cw_ibsl  ibsl  vss 25f
cw_vcm   vcm   vss 5f
