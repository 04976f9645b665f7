* ==============================================================================================
* wireload.spice  estimated wire loads of the undrawn chain
* ==============================================================================================
* Each node between stages carries about 25 um of Metal2 to the next stage's pair, taken as 3 fF;
* op1/on1 also run to the trim DAC's 16 switch drains, about 50 um more: 6 fF. A drawn chain drops
* this file (its extraction holds its own wires).
cw_ip  ip  vss 3f
cw_in  in  vss 3f
cw_op1 op1 vss 6f
cw_on1 on1 vss 6f
cw_o2p o2p vss 3f
cw_o2n o2n vss 3f
cw_o3p o3p vss 3f
cw_o3n o3n vss 3f
cw_o4p o4p vss 3f
cw_o4n o4n vss 3f
cw_o5p o5p vss 3f
cw_o5n o5n vss 3f
cw_op  op  vss 3f
cw_on  on  vss 3f
