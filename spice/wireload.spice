* ==============================================================================================
* wireload.spice  estimated wire loads of the undrawn chain
* ==============================================================================================
* Each node between stages carries about 25 um of Metal2 to the next stage's pair, taken as 3 fF;
* the chain's ports carry theirs in wireload_core.spice, a level above. Each rssi detector
* tap adds about 5 fF of wire to the node it reads, and the detectors' joined drains run the
* length of the chain to the mirror. A drawn chain drops this file (its extraction holds its own
* wires).
cw_o2p  o2p  vss 3f
cw_o2n  o2n  vss 3f
cw_o3p  o3p  vss 3f
cw_o3n  o3n  vss 3f
cw_o4p  o4p  vss 3f
cw_o4n  o4n  vss 3f
cw_o5p  o5p  vss 3f
cw_o5n  o5n  vss 3f

* ---- rssi taps -------------------------------------------------------------------------------
cw_tip  ip   vss 10f
cw_tin  in   vss 10f
cw_top1 op1  vss 5f
cw_ton1 on1  vss 5f
cw_to2p o2p  vss 5f
cw_to2n o2n  vss 5f
cw_to3p o3p  vss 5f
cw_to3n o3n  vss 5f
cw_to4p o4p  vss 5f
cw_to4n o4n  vss 5f
cw_to5p o5p  vss 5f
cw_to5n o5n  vss 5f
cw_top  op   vss 5f
cw_ton  on   vss 5f
cw_isum isum vss 30f
